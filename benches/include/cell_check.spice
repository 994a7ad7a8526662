* cells against their pattern at the first point of a transient, which is
* its operating point; row r is {$prefix}r, with {$sep} before each inner name (. on a schematic,
* _ on an extracted array); the split is signed by the pattern, so a cell
* that settled the wrong way counts, and one under 0.8 of its own supply
* (vdd less its row's vg) is an error
let op_split_min = v(vdd)[0]
let op_errors = 0
foreach row $rows
  let op_vg = v({$prefix}{$row}{$sep}vg)[0]
  let op_rail = v(vdd)[0] - op_vg
  echo "op_vg_row$row = $&op_vg"
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = abs(($row + $column) % 2 - $inv)
    let op_split = (v({$prefix}{$row}{$sep}xc{$column}{$sep}q)[0] - v({$prefix}{$row}{$sep}xc{$column}{$sep}qb)[0]) * (2 * bit - 1)
    if op_split < op_split_min
      let op_split_min = op_split
    end
    if op_split < 0.8 * op_rail
      let op_errors = op_errors + 1
    end
  end
end
echo "op_split_min = $&op_split_min"
echo "op_errors = $&op_errors"
