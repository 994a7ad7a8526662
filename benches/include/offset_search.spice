* input offset of a clocked comparator by successive approximation: each
* step reads once from the operating point with bl - blb at the middle of
* the bracket, and a read of 1 (q high) puts the offset below it. The deck
* gives the parameters diff, start and steps, bl and blb from diff, and
* one se edge.
.csparam start={start}
.csparam steps={steps}
.control
save v(vdd) v(q)
let low = start
let high = -start
repeat $&steps
    let middle = (low + high) / 2
    alterparam diff = $&middle
    reset
    run
    let flipped = v(q)[length(v(q)) - 1] gt v(vdd)[0] * 0.5
    set flipped = $&flipped

    * the bracket lives in the constant plot, which outlasts each read
    setplot const
    destroy all
    if $flipped
        let high = middle
    else
        let low = middle
    end
end

* a comparator whose offset lies outside the bracket never flips at one
* end, and the offset is not printed
if low eq start
    echo "offset below the search range"
else
    if high eq -start
        echo "offset above the search range"
    else
        let offset_v = (low + high) / 2
        print offset_v
    end
end
.endc
