# Crossings

The five sign-off corners hold each extreme of process, supply and temperature at one end of the others. The crossings below fill in the combinations they leave out, and run each block's shortest bench once at each, outside CI. The design holds no kit resistor or capacitor, and a corner's res and cap settings move neither the estimated wire loads nor the extracted capacitors, so passives are crossed with transistors by scaling every estimated wire load (`{XXf*wire}`) 15% above and below its value at ss_cold and ff_hot.

| crossing | process | vdd | temp | wire loads |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 100 C | 1 |
| ff_cold | ff | 1.98 V | 0 C | 1 |
| ff_hot_low | ff | 1.62 V | 100 C | 1 |
| fs_hot | fs (slow n, fast p) | 1.62 V | 100 C | 1 |
| sf_cold | sf (fast n, slow p) | 1.98 V | 0 C | 1 |
| ss_cold_wire_high, ss_cold_wire_low | ss, res and cap high | 1.62 V | 0 C | 1.15, 0.85 |
| ff_hot_wire_high, ff_hot_wire_low | ff, res and cap low | 1.98 V | 100 C | 1.15, 0.85 |

The first five crossings run the five block decks, access, leakage, retention and offset (20 seeded samples). The four wire crossings run access and retention.

## Running

`make crossings` runs `tclsh scripts/crossings.tcl run build/crossings`. The script runs every case as

```
signoff sim crossings/crossings.toml BENCH --corner CROSSING --out build/crossings/runs/BENCH/CROSSING -j 1 --samples 0
```

with `--samples 20` in place of `--samples 0` for offset, three cases at a time. `crossings/crossings.toml` lies outside `signoff/`, so CI never runs it. It includes `signoff/cahrel.toml` and adds the crossing corners, since signoff adds up the tables of included files and merges corners by name (a corner of an included file may not be changed, and none of these is one). Every bench, row and `[spice]` setting of the sign-off configuration therefore applies unchanged. signoff writes each corner's `params` after the deck, so `wire = 1.15` overrides the deck's own `.param wire=1`.

The script then reads each run's log, keeps the figures that rows judge, and marks each against the rows of `signoff/cahrel.limits.toml` that judge it, stretch rows included. A row's own `corners` list is not applied, since a crossing lies outside every list. Where a bench prints a figure several times (four retention cases), the worst by the binding row is kept, the least split and the greatest vg. The offset sigma is the sample standard deviation of the 20 samples, as signoff computes it, and split over offset sigma is the goal of the same name. A block deck's figures have no row and are recorded for comparison with the architecture's budgets. A case that signoff could not run, a missing log, a figure printed in the wrong number or an unreadable value makes the script exit 1 after the table, while a missed row is only marked. `tests/test_crossings.tcl` covers the table against known answers and broken inputs.

## Schematic and extracted figures

The access and leakage benches simulate the extracted array, since `signoff/cahrel.toml` gives the array its layout key, with the other blocks as schematics, in signoff's extraction with its devices put in the schematic's order (`scripts/order_netlist.tcl`). The retention bench keeps its schematic row with the extracted array's line loads, and the offset bench and the block decks are schematics. The netlist column of the table says which for every case, read from the run's netlist folder. Every bench starts its cells from ties rather than nodesets (`scripts/cellstate.tcl`), so an operating point reached by gmin stepping keeps the pattern, and the state check after it still counts any cell off its pattern.

## Findings

Every block deck works at every crossing. Each block delay stays within its budget of the architecture (se to q at most 0.537 ns against 0.8 ns, wle to wl at most 0.227 ns against 0.6 ns), and every level reaches its rail. On the extracted array the access time is 2.66 to 2.89 ns, the split at se at least 1.133 V (ff_hot_low), and the offset sigma at most 12.0 mV, so split over offset sigma is at least 99.6 against the goal of 3.

**Retention at ff_cold.** With nodesets, the bench's operating point at ff, 0 C and 1.46 V (start 1) failed its first Newton solve, and gmin stepping dropped the nodesets and left every cell at q equal to qb, so the run was void. With the cells held by ties it converges in all four cases, with vg at 0.507 V in that operating point, as the row alone gave, and reads 0 errors with a least split of 1.230 V before the wake. The failure note on retention at ff_cold gives the analysis.

**The leakage ratio reads 0.945 at ss_hot and 0.964 at fs_hot.** The row is set at ff_hot alone, where it is met, but the crossing shows that with slow n-channel devices at 100 C the footer saves little. The channel leakage that the footer gates is small beside the leakage that it does not gate, chiefly the junctions of the drains held at vdd and at the bitlines, and vg floats only to about 20 mV. The standby current there is below that of ff_hot_low, so the absolute standby leakage, which the ratio stands for, is lowest where the ratio is worst. No mend is proposed. At ff_hot_low the ratio is 0.240, which meets the binding row and misses the stretch row, and at ff_cold and sf_cold it is 0.003 and 0.012.

The wire loads move the access time by under 2% and leave retention without errors at ss_cold and ff_hot. The access time runs from the wordline to q, and se is fixed by the clock, so a heavier load, which delays the wordline, shortens the figure slightly (2.814 ns at 1.15 against 2.853 ns at 0.85 at ss_cold).

## Table

The table was made by `make crossings` (three cases at a time) on the sources of the commit that gives the cells their ties, while other runs shared the machine. Its 53 cases took 1839 s of run time added over the cases, and every case ran; the two misses are the leakage ratios at ss_hot and fs_hot, which no row sets there.

| bench | crossing | conditions | figure | value | limit | status | netlist |
|---|---|---|---|---|---|---|---|
| block_sense_amp | ss_hot | ss, 1.62 V, 100 C | se_to_q_one_ns | 0.4504 | no row | no row | schematic |
| block_sense_amp | ss_hot | ss, 1.62 V, 100 C | se_to_q_zero_ns | 0.537 | no row | no row | schematic |
| block_sense_amp | ss_hot | ss, 1.62 V, 100 C | q_one_v | 1.62 | no row | no row | schematic |
| block_sense_amp | ss_hot | ss, 1.62 V, 100 C | q_zero_v | 2.624e-06 | no row | no row | schematic |
| block_write_driver | ss_hot | ss, 1.62 V, 100 C | write_one_ns | 0.3493 | no row | no row | schematic |
| block_write_driver | ss_hot | ss, 1.62 V, 100 C | write_zero_ns | 0.3488 | no row | no row | schematic |
| block_write_driver | ss_hot | ss, 1.62 V, 100 C | cell_one_v | 1.62 | no row | no row | schematic |
| block_write_driver | ss_hot | ss, 1.62 V, 100 C | cell_zero_v | 2.982e-09 | no row | no row | schematic |
| block_precharge | ss_hot | ss, 1.62 V, 100 C | restore_ns | 0.9673 | no row | no row | schematic |
| block_precharge | ss_hot | ss, 1.62 V, 100 C | equal_ns | 0.8074 | no row | no row | schematic |
| block_precharge | ss_hot | ss, 1.62 V, 100 C | bl_v | 1.62 | no row | no row | schematic |
| block_decoder | ss_hot | ss, 1.62 V, 100 C | en_to_fg_ns | 0.4275 | no row | no row | schematic |
| block_decoder | ss_hot | ss, 1.62 V, 100 C | wle_to_wl_ns | 0.2269 | no row | no row | schematic |
| block_decoder | ss_hot | ss, 1.62 V, 100 C | unselected_wl_max_mv | 0.2433 | no row | no row | schematic |
| block_decoder | ss_hot | ss, 1.62 V, 100 C | unselected_fg_max_mv | 0.5389 | no row | no row | schematic |
| block_ctrl_driver | ss_hot | ss, 1.62 V, 100 C | delay_rise_ns | 0.2761 | no row | no row | schematic |
| block_ctrl_driver | ss_hot | ss, 1.62 V, 100 C | delay_fall_ns | 0.2743 | no row | no row | schematic |
| block_ctrl_driver | ss_hot | ss, 1.62 V, 100 C | slew_rise_ps | 126.1 | no row | no row | schematic |
| block_ctrl_driver | ss_hot | ss, 1.62 V, 100 C | slew_fall_ps | 99.49 | no row | no row | schematic |
| access | ss_hot | ss, 1.62 V, 100 C | t_access_ns | 2.885 | at most 5.0; stretch at most 4.0 | met | extracted array |
| access | ss_hot | ss, 1.62 V, 100 C | split_v | 1.154 | at least 0 | met | extracted array |
| leakage | ss_hot | ss, 1.62 V, 100 C | ratio | 0.9452 | at most 0.33333; stretch at most 0.2 | missed | extracted array |
| retention | ss_hot | ss, 1.62 V, 100 C | errors | 0 | at most 0 | met | schematic |
| retention | ss_hot | ss, 1.62 V, 100 C | split_min | 1.598 | no row | no row | schematic |
| retention | ss_hot | ss, 1.62 V, 100 C | vg | 0.02195 | no row | no row | schematic |
| offset | ss_hot | ss, 1.62 V, 100 C | offset_v sigma | 0.00998 | at most 0.54 | met | schematic |
| block_sense_amp | ff_cold | ff, 1.98 V, 0 C | se_to_q_one_ns | 0.2135 | no row | no row | schematic |
| block_sense_amp | ff_cold | ff, 1.98 V, 0 C | se_to_q_zero_ns | 0.2584 | no row | no row | schematic |
| block_sense_amp | ff_cold | ff, 1.98 V, 0 C | q_one_v | 1.98 | no row | no row | schematic |
| block_sense_amp | ff_cold | ff, 1.98 V, 0 C | q_zero_v | 1.106e-06 | no row | no row | schematic |
| block_write_driver | ff_cold | ff, 1.98 V, 0 C | write_one_ns | 0.1394 | no row | no row | schematic |
| block_write_driver | ff_cold | ff, 1.98 V, 0 C | write_zero_ns | 0.1392 | no row | no row | schematic |
| block_write_driver | ff_cold | ff, 1.98 V, 0 C | cell_one_v | 1.98 | no row | no row | schematic |
| block_write_driver | ff_cold | ff, 1.98 V, 0 C | cell_zero_v | 1.039e-09 | no row | no row | schematic |
| block_precharge | ff_cold | ff, 1.98 V, 0 C | restore_ns | 0.5445 | no row | no row | schematic |
| block_precharge | ff_cold | ff, 1.98 V, 0 C | equal_ns | 0.4293 | no row | no row | schematic |
| block_precharge | ff_cold | ff, 1.98 V, 0 C | bl_v | 1.98 | no row | no row | schematic |
| block_decoder | ff_cold | ff, 1.98 V, 0 C | en_to_fg_ns | 0.2338 | no row | no row | schematic |
| block_decoder | ff_cold | ff, 1.98 V, 0 C | wle_to_wl_ns | 0.1077 | no row | no row | schematic |
| block_decoder | ff_cold | ff, 1.98 V, 0 C | unselected_wl_max_mv | 0.3505 | no row | no row | schematic |
| block_decoder | ff_cold | ff, 1.98 V, 0 C | unselected_fg_max_mv | 0.5972 | no row | no row | schematic |
| block_ctrl_driver | ff_cold | ff, 1.98 V, 0 C | delay_rise_ns | 0.1491 | no row | no row | schematic |
| block_ctrl_driver | ff_cold | ff, 1.98 V, 0 C | delay_fall_ns | 0.1515 | no row | no row | schematic |
| block_ctrl_driver | ff_cold | ff, 1.98 V, 0 C | slew_rise_ps | 79.31 | no row | no row | schematic |
| block_ctrl_driver | ff_cold | ff, 1.98 V, 0 C | slew_fall_ps | 55.36 | no row | no row | schematic |
| access | ff_cold | ff, 1.98 V, 0 C | t_access_ns | 2.656 | at most 5.0; stretch at most 4.0 | met | extracted array |
| access | ff_cold | ff, 1.98 V, 0 C | split_v | 1.371 | at least 0 | met | extracted array |
| leakage | ff_cold | ff, 1.98 V, 0 C | ratio | 0.00308 | at most 0.33333; stretch at most 0.2 | met | extracted array |
| retention | ff_cold | ff, 1.98 V, 0 C | errors | 0 | at most 0 | met | schematic |
| retention | ff_cold | ff, 1.98 V, 0 C | split_min | 1.23 | no row | no row | schematic |
| retention | ff_cold | ff, 1.98 V, 0 C | vg | 0.7498 | no row | no row | schematic |
| offset | ff_cold | ff, 1.98 V, 0 C | offset_v sigma | 0.01168 | at most 0.54 | met | schematic |
| block_sense_amp | ff_hot_low | ff, 1.62 V, 100 C | se_to_q_one_ns | 0.308 | no row | no row | schematic |
| block_sense_amp | ff_hot_low | ff, 1.62 V, 100 C | se_to_q_zero_ns | 0.3738 | no row | no row | schematic |
| block_sense_amp | ff_hot_low | ff, 1.62 V, 100 C | q_one_v | 1.62 | no row | no row | schematic |
| block_sense_amp | ff_hot_low | ff, 1.62 V, 100 C | q_zero_v | 7.834e-05 | no row | no row | schematic |
| block_write_driver | ff_hot_low | ff, 1.62 V, 100 C | write_one_ns | 0.2216 | no row | no row | schematic |
| block_write_driver | ff_hot_low | ff, 1.62 V, 100 C | write_zero_ns | 0.2213 | no row | no row | schematic |
| block_write_driver | ff_hot_low | ff, 1.62 V, 100 C | cell_one_v | 1.62 | no row | no row | schematic |
| block_write_driver | ff_hot_low | ff, 1.62 V, 100 C | cell_zero_v | 3.427e-08 | no row | no row | schematic |
| block_precharge | ff_hot_low | ff, 1.62 V, 100 C | restore_ns | 0.6464 | no row | no row | schematic |
| block_precharge | ff_hot_low | ff, 1.62 V, 100 C | equal_ns | 0.5179 | no row | no row | schematic |
| block_precharge | ff_hot_low | ff, 1.62 V, 100 C | bl_v | 1.62 | no row | no row | schematic |
| block_decoder | ff_hot_low | ff, 1.62 V, 100 C | en_to_fg_ns | 0.3228 | no row | no row | schematic |
| block_decoder | ff_hot_low | ff, 1.62 V, 100 C | wle_to_wl_ns | 0.1624 | no row | no row | schematic |
| block_decoder | ff_hot_low | ff, 1.62 V, 100 C | unselected_wl_max_mv | 0.4155 | no row | no row | schematic |
| block_decoder | ff_hot_low | ff, 1.62 V, 100 C | unselected_fg_max_mv | 0.6692 | no row | no row | schematic |
| block_ctrl_driver | ff_hot_low | ff, 1.62 V, 100 C | delay_rise_ns | 0.2059 | no row | no row | schematic |
| block_ctrl_driver | ff_hot_low | ff, 1.62 V, 100 C | delay_fall_ns | 0.2092 | no row | no row | schematic |
| block_ctrl_driver | ff_hot_low | ff, 1.62 V, 100 C | slew_rise_ps | 103 | no row | no row | schematic |
| block_ctrl_driver | ff_hot_low | ff, 1.62 V, 100 C | slew_fall_ps | 84.23 | no row | no row | schematic |
| access | ff_hot_low | ff, 1.62 V, 100 C | t_access_ns | 2.763 | at most 5.0; stretch at most 4.0 | met | extracted array |
| access | ff_hot_low | ff, 1.62 V, 100 C | split_v | 1.133 | at least 0 | met | extracted array |
| leakage | ff_hot_low | ff, 1.62 V, 100 C | ratio | 0.2396 | at most 0.33333; stretch at most 0.2 | met, stretch missed | extracted array |
| retention | ff_hot_low | ff, 1.62 V, 100 C | errors | 0 | at most 0 | met | schematic |
| retention | ff_hot_low | ff, 1.62 V, 100 C | split_min | 1.382 | no row | no row | schematic |
| retention | ff_hot_low | ff, 1.62 V, 100 C | vg | 0.238 | no row | no row | schematic |
| offset | ff_hot_low | ff, 1.62 V, 100 C | offset_v sigma | 0.01137 | at most 0.54 | met | schematic |
| block_sense_amp | fs_hot | fs, 1.62 V, 100 C | se_to_q_one_ns | 0.3895 | no row | no row | schematic |
| block_sense_amp | fs_hot | fs, 1.62 V, 100 C | se_to_q_zero_ns | 0.4626 | no row | no row | schematic |
| block_sense_amp | fs_hot | fs, 1.62 V, 100 C | q_one_v | 1.62 | no row | no row | schematic |
| block_sense_amp | fs_hot | fs, 1.62 V, 100 C | q_zero_v | 4.652e-05 | no row | no row | schematic |
| block_write_driver | fs_hot | fs, 1.62 V, 100 C | write_one_ns | 0.339 | no row | no row | schematic |
| block_write_driver | fs_hot | fs, 1.62 V, 100 C | write_zero_ns | 0.3387 | no row | no row | schematic |
| block_write_driver | fs_hot | fs, 1.62 V, 100 C | cell_one_v | 1.62 | no row | no row | schematic |
| block_write_driver | fs_hot | fs, 1.62 V, 100 C | cell_zero_v | 4.514e-09 | no row | no row | schematic |
| block_precharge | fs_hot | fs, 1.62 V, 100 C | restore_ns | 0.6764 | no row | no row | schematic |
| block_precharge | fs_hot | fs, 1.62 V, 100 C | equal_ns | 0.5389 | no row | no row | schematic |
| block_precharge | fs_hot | fs, 1.62 V, 100 C | bl_v | 1.62 | no row | no row | schematic |
| block_decoder | fs_hot | fs, 1.62 V, 100 C | en_to_fg_ns | 0.3615 | no row | no row | schematic |
| block_decoder | fs_hot | fs, 1.62 V, 100 C | wle_to_wl_ns | 0.1948 | no row | no row | schematic |
| block_decoder | fs_hot | fs, 1.62 V, 100 C | unselected_wl_max_mv | 0.2969 | no row | no row | schematic |
| block_decoder | fs_hot | fs, 1.62 V, 100 C | unselected_fg_max_mv | 0.7051 | no row | no row | schematic |
| block_ctrl_driver | fs_hot | fs, 1.62 V, 100 C | delay_rise_ns | 0.24 | no row | no row | schematic |
| block_ctrl_driver | fs_hot | fs, 1.62 V, 100 C | delay_fall_ns | 0.2373 | no row | no row | schematic |
| block_ctrl_driver | fs_hot | fs, 1.62 V, 100 C | slew_rise_ps | 104.6 | no row | no row | schematic |
| block_ctrl_driver | fs_hot | fs, 1.62 V, 100 C | slew_fall_ps | 93.54 | no row | no row | schematic |
| access | fs_hot | fs, 1.62 V, 100 C | t_access_ns | 2.894 | at most 5.0; stretch at most 4.0 | met | extracted array |
| access | fs_hot | fs, 1.62 V, 100 C | split_v | 1.158 | at least 0 | met | extracted array |
| leakage | fs_hot | fs, 1.62 V, 100 C | ratio | 0.9643 | at most 0.33333; stretch at most 0.2 | missed | extracted array |
| retention | fs_hot | fs, 1.62 V, 100 C | errors | 0 | at most 0 | met | schematic |
| retention | fs_hot | fs, 1.62 V, 100 C | split_min | 1.599 | no row | no row | schematic |
| retention | fs_hot | fs, 1.62 V, 100 C | vg | 0.02064 | no row | no row | schematic |
| offset | fs_hot | fs, 1.62 V, 100 C | offset_v sigma | 0.009683 | at most 0.54 | met | schematic |
| block_sense_amp | sf_cold | sf, 1.98 V, 0 C | se_to_q_one_ns | 0.2439 | no row | no row | schematic |
| block_sense_amp | sf_cold | sf, 1.98 V, 0 C | se_to_q_zero_ns | 0.2986 | no row | no row | schematic |
| block_sense_amp | sf_cold | sf, 1.98 V, 0 C | q_one_v | 1.98 | no row | no row | schematic |
| block_sense_amp | sf_cold | sf, 1.98 V, 0 C | q_zero_v | 9.41e-09 | no row | no row | schematic |
| block_write_driver | sf_cold | sf, 1.98 V, 0 C | write_one_ns | 0.1457 | no row | no row | schematic |
| block_write_driver | sf_cold | sf, 1.98 V, 0 C | write_zero_ns | 0.1454 | no row | no row | schematic |
| block_write_driver | sf_cold | sf, 1.98 V, 0 C | cell_one_v | 1.98 | no row | no row | schematic |
| block_write_driver | sf_cold | sf, 1.98 V, 0 C | cell_zero_v | 1.536e-09 | no row | no row | schematic |
| block_precharge | sf_cold | sf, 1.98 V, 0 C | restore_ns | 0.8014 | no row | no row | schematic |
| block_precharge | sf_cold | sf, 1.98 V, 0 C | equal_ns | 0.6672 | no row | no row | schematic |
| block_precharge | sf_cold | sf, 1.98 V, 0 C | bl_v | 1.98 | no row | no row | schematic |
| block_decoder | sf_cold | sf, 1.98 V, 0 C | en_to_fg_ns | 0.2725 | no row | no row | schematic |
| block_decoder | sf_cold | sf, 1.98 V, 0 C | wle_to_wl_ns | 0.1213 | no row | no row | schematic |
| block_decoder | sf_cold | sf, 1.98 V, 0 C | unselected_wl_max_mv | 0.3365 | no row | no row | schematic |
| block_decoder | sf_cold | sf, 1.98 V, 0 C | unselected_fg_max_mv | 0.5142 | no row | no row | schematic |
| block_ctrl_driver | sf_cold | sf, 1.98 V, 0 C | delay_rise_ns | 0.1729 | no row | no row | schematic |
| block_ctrl_driver | sf_cold | sf, 1.98 V, 0 C | delay_fall_ns | 0.1779 | no row | no row | schematic |
| block_ctrl_driver | sf_cold | sf, 1.98 V, 0 C | slew_rise_ps | 95.72 | no row | no row | schematic |
| block_ctrl_driver | sf_cold | sf, 1.98 V, 0 C | slew_fall_ps | 61.84 | no row | no row | schematic |
| access | sf_cold | sf, 1.98 V, 0 C | t_access_ns | 2.658 | at most 5.0; stretch at most 4.0 | met | extracted array |
| access | sf_cold | sf, 1.98 V, 0 C | split_v | 1.377 | at least 0 | met | extracted array |
| leakage | sf_cold | sf, 1.98 V, 0 C | ratio | 0.01225 | at most 0.33333; stretch at most 0.2 | met | extracted array |
| retention | sf_cold | sf, 1.98 V, 0 C | errors | 0 | at most 0 | met | schematic |
| retention | sf_cold | sf, 1.98 V, 0 C | split_min | 1.338 | no row | no row | schematic |
| retention | sf_cold | sf, 1.98 V, 0 C | vg | 0.6419 | no row | no row | schematic |
| offset | sf_cold | sf, 1.98 V, 0 C | offset_v sigma | 0.01197 | at most 0.54 | met | schematic |
| access | ss_cold_wire_high | ss, 1.62 V, 0 C, wire 1.15 | t_access_ns | 2.814 | at most 5.0; stretch at most 4.0 | met | extracted array |
| access | ss_cold_wire_high | ss, 1.62 V, 0 C, wire 1.15 | split_v | 1.158 | at least 0 | met | extracted array |
| retention | ss_cold_wire_high | ss, 1.62 V, 0 C, wire 1.15 | errors | 0 | at most 0 | met | schematic |
| retention | ss_cold_wire_high | ss, 1.62 V, 0 C, wire 1.15 | split_min | 1.221 | no row | no row | schematic |
| retention | ss_cold_wire_high | ss, 1.62 V, 0 C, wire 1.15 | vg | 0.399 | no row | no row | schematic |
| access | ss_cold_wire_low | ss, 1.62 V, 0 C, wire 0.85 | t_access_ns | 2.853 | at most 5.0; stretch at most 4.0 | met | extracted array |
| access | ss_cold_wire_low | ss, 1.62 V, 0 C, wire 0.85 | split_v | 1.157 | at least 0 | met | extracted array |
| retention | ss_cold_wire_low | ss, 1.62 V, 0 C, wire 0.85 | errors | 0 | at most 0 | met | schematic |
| retention | ss_cold_wire_low | ss, 1.62 V, 0 C, wire 0.85 | split_min | 1.221 | no row | no row | schematic |
| retention | ss_cold_wire_low | ss, 1.62 V, 0 C, wire 0.85 | vg | 0.3991 | no row | no row | schematic |
| access | ff_hot_wire_high | ff, 1.98 V, 100 C, wire 1.15 | t_access_ns | 2.67 | at most 5.0; stretch at most 4.0 | met | extracted array |
| access | ff_hot_wire_high | ff, 1.98 V, 100 C, wire 1.15 | split_v | 1.375 | at least 0 | met | extracted array |
| retention | ff_hot_wire_high | ff, 1.98 V, 100 C, wire 1.15 | errors | 0 | at most 0 | met | schematic |
| retention | ff_hot_wire_high | ff, 1.98 V, 100 C, wire 1.15 | split_min | 1.673 | no row | no row | schematic |
| retention | ff_hot_wire_high | ff, 1.98 V, 100 C, wire 1.15 | vg | 0.3067 | no row | no row | schematic |
| access | ff_hot_wire_low | ff, 1.98 V, 100 C, wire 0.85 | t_access_ns | 2.689 | at most 5.0; stretch at most 4.0 | met | extracted array |
| access | ff_hot_wire_low | ff, 1.98 V, 100 C, wire 0.85 | split_v | 1.376 | at least 0 | met | extracted array |
| retention | ff_hot_wire_low | ff, 1.98 V, 100 C, wire 0.85 | errors | 0 | at most 0 | met | schematic |
| retention | ff_hot_wire_low | ff, 1.98 V, 100 C, wire 0.85 | split_min | 1.674 | no row | no row | schematic |
| retention | ff_hot_wire_low | ff, 1.98 V, 100 C, wire 0.85 | vg | 0.3062 | no row | no row | schematic |
| access, offset | ss_hot | ss, 1.62 V, 100 C | split over offset sigma | 115.6 | at least 3 | met | extracted array |
| access, offset | ff_cold | ff, 1.98 V, 0 C | split over offset sigma | 117.4 | at least 3 | met | extracted array |
| access, offset | ff_hot_low | ff, 1.62 V, 100 C | split over offset sigma | 99.58 | at least 3 | met | extracted array |
| access, offset | fs_hot | fs, 1.62 V, 100 C | split over offset sigma | 119.6 | at least 3 | met | extracted array |
| access, offset | sf_cold | sf, 1.98 V, 0 C | split over offset sigma | 115 | at least 3 | met | extracted array |
