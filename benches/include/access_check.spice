* one access of the schedule, on a time scale that starts at the first
* access's clock edge: access k takes its request at 8k periods, and its
* wordline {$wordline}{$word} must be high 2.2 periods later; a read samples
* q 3.6 periods after that edge against word {$word} of the pattern,
* inverted where flip is 1
let edge = 8 * period * $access
let pulse = edge + 2.2 * period
meas tran wordline_level find v({$wordline}{$word}) at=$&pulse
if wordline_level > vhalf
  let accesses = accesses + 1
end
if $read = 1
  let sample = edge + 3.6 * period
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran qv find v(q$column) at=$&sample
    let margin = (qv - vhalf) * (2 * abs(($word + $column + $flip) % 2 - $inv) - 1)
    if margin < read_margin_min
      let read_margin_min = margin
    end
    if margin < 0
      let read_errors = read_errors + 1
    end
  end
end
