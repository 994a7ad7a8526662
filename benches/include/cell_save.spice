* every cell node and vg of the rows that cell_check.spice reads
foreach row $rows
  save v({$prefix}{$row}{$sep}vg)
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v({$prefix}{$row}{$sep}xc{$column}{$sep}q) v({$prefix}{$row}{$sep}xc{$column}{$sep}qb)
  end
end
