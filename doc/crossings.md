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

Every figure below is from the schematic. When these runs were made, `signoff/cahrel.toml` held no `layout` key for the array, so no bench simulated an extracted netlist, and the netlist column of the table says so for each case (it is read from the run's netlist folder, so it will name the array once the extraction is used).

The access bench could not run at any crossing. `benches/access.sp` and `build/include/state_access.spice` already name the array's nodes as the flat extracted netlist does (`xmacro.xarray.xr10_vg`, `xmacro.xarray.xr0_xc0_q`), while without a layout key signoff simulates the hierarchical schematic array, so ngspice ignores every nodeset and then stops on the `.nodeset` lines. The same happens at the five sign-off corners. `access_schematic` stands in until the extracted array is used. It is typed by the script from `benches/access.sp` at every run, with the hierarchical start state for word 10 and `cells/macro_schematic.spice`, which holds the schematic array with its estimated bitline, vg and column wire loads. Every edit must find its line, so a change to the access deck stops the run rather than leaving a stale copy. `access_schematic` remains useful after the extraction as the schematic figure beside the extracted one. The leakage bench simulates `cells/array.spice` without wire loads, which do not bear on a DC leakage.

## Findings

Every block deck works at every crossing. Each block delay stays within its budget of the architecture (se to q at most 0.537 ns against 0.8 ns, wle to wl at most 0.227 ns against 0.6 ns), and every level reaches its rail. Access time on the schematic is 2.65 to 2.86 ns, the split at se at least 1.567 V, and the offset sigma at most 12.0 mV, so split over offset sigma is at least 138 against the goal of 3.

**Retention fails at ff_cold.** With the standby settled at the drooped supply (start 1), the operating point at ff, 0 C and 1.46 V puts vg at 1.128 V, which leaves 0.33 V across the cells, and every cell of the row settles with its two nodes equal (16 errors from the operating point, 23 and 27 in all after the wake). From standby at 1.98 V (start 0) vg is 0.750 V and the row holds with a split of 1.230 V. The record and the proposed mend are in the failure note on retention at ff_cold (`doc/failures/retention-ff-cold.md`).

**The leakage ratio misses at ss_hot (0.945) and fs_hot (0.964).** The row is set at ff_hot alone, where it is met, but the crossing shows that with slow n-channel devices at 100 C the footer saves little: 2094 pA in standby against 2215 pA with every footer on at ss_hot, and vg floats only to 22 mV. The channel leakage that the footer gates is small beside the leakage that it does not gate, chiefly the junctions of the drains held at vdd and at the bitlines, so the ratio nears 1 while the standby current stays below that of ff_hot_low (3297 pA). No mend is proposed, since the absolute standby leakage, which the ratio stands for, is lower than at the corner that sets the row.

At ff_cold the leakage ratio is -0.0009 (standby -0.25 pA against 283 pA). The standby current is below what the 10 ns transient average resolves, so the figure means a ratio near 0, not a negative current. At ff_hot_low the ratio is 0.239, which meets the binding row and misses the stretch row.

The wire loads move the schematic access time by less than 2% and leave retention without errors at ss_cold and ff_hot. The access time runs from the wordline to q, and se is fixed by the clock, so a heavier load, which delays the wordline, shortens the figure slightly (2.767 ns at 1.15 against 2.821 ns at 0.85 at ss_cold).

## Table

The table was made by `make crossings` (run as `tclsh scripts/crossings.tcl run build/crossings 2`, two cases at a time) on the sources of this commit. The run took 840 s of wall time (about 24 CPU minutes) and exited 1 because the access bench could not run.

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
| access | ss_hot | ss, 1.62 V, 100 C | | | | could not run | |
| access_schematic | ss_hot | ss, 1.62 V, 100 C | t_access_ns | 2.86 | at most 5.0; stretch at most 4.0 | met | schematic |
| access_schematic | ss_hot | ss, 1.62 V, 100 C | split_v | 1.575 | at least 0 | met | schematic |
| leakage | ss_hot | ss, 1.62 V, 100 C | ratio | 0.9453 | at most 0.33333; stretch at most 0.2 | missed | schematic |
| retention | ss_hot | ss, 1.62 V, 100 C | errors | 0 | at most 0 | met | schematic |
| retention | ss_hot | ss, 1.62 V, 100 C | split_min | 1.46 | no row | no row | schematic |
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
| access | ff_cold | ff, 1.98 V, 0 C | | | | could not run | |
| access_schematic | ff_cold | ff, 1.98 V, 0 C | t_access_ns | 2.652 | at most 5.0; stretch at most 4.0 | met | schematic |
| access_schematic | ff_cold | ff, 1.98 V, 0 C | split_v | 1.914 | at least 0 | met | schematic |
| leakage | ff_cold | ff, 1.98 V, 0 C | ratio | -0.0008905 | at most 0.33333; stretch at most 0.2 | met | schematic |
| retention | ff_cold | ff, 1.98 V, 0 C | errors | 27 | at most 0 | missed | schematic |
| retention | ff_cold | ff, 1.98 V, 0 C | split_min | -0.05071 | no row | no row | schematic |
| retention | ff_cold | ff, 1.98 V, 0 C | vg | 1.423 | no row | no row | schematic |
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
| access | ff_hot_low | ff, 1.62 V, 100 C | | | | could not run | |
| access_schematic | ff_hot_low | ff, 1.62 V, 100 C | t_access_ns | 2.748 | at most 5.0; stretch at most 4.0 | met | schematic |
| access_schematic | ff_hot_low | ff, 1.62 V, 100 C | split_v | 1.567 | at least 0 | met | schematic |
| leakage | ff_hot_low | ff, 1.62 V, 100 C | ratio | 0.239 | at most 0.33333; stretch at most 0.2 | met, stretch missed | schematic |
| retention | ff_hot_low | ff, 1.62 V, 100 C | errors | 0 | at most 0 | met | schematic |
| retention | ff_hot_low | ff, 1.62 V, 100 C | split_min | 1.382 | no row | no row | schematic |
| retention | ff_hot_low | ff, 1.62 V, 100 C | vg | 0.2379 | no row | no row | schematic |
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
| access | fs_hot | fs, 1.62 V, 100 C | | | | could not run | |
| access_schematic | fs_hot | fs, 1.62 V, 100 C | t_access_ns | 2.849 | at most 5.0; stretch at most 4.0 | met | schematic |
| access_schematic | fs_hot | fs, 1.62 V, 100 C | split_v | 1.586 | at least 0 | met | schematic |
| leakage | fs_hot | fs, 1.62 V, 100 C | ratio | 0.9642 | at most 0.33333; stretch at most 0.2 | missed | schematic |
| retention | fs_hot | fs, 1.62 V, 100 C | errors | 0 | at most 0 | met | schematic |
| retention | fs_hot | fs, 1.62 V, 100 C | split_min | 1.46 | no row | no row | schematic |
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
| access | sf_cold | sf, 1.98 V, 0 C | | | | could not run | |
| access_schematic | sf_cold | sf, 1.98 V, 0 C | t_access_ns | 2.667 | at most 5.0; stretch at most 4.0 | met | schematic |
| access_schematic | sf_cold | sf, 1.98 V, 0 C | split_v | 1.922 | at least 0 | met | schematic |
| leakage | sf_cold | sf, 1.98 V, 0 C | ratio | 0.009362 | at most 0.33333; stretch at most 0.2 | met | schematic |
| retention | sf_cold | sf, 1.98 V, 0 C | errors | 0 | at most 0 | met | schematic |
| retention | sf_cold | sf, 1.98 V, 0 C | split_min | 1.32 | no row | no row | schematic |
| retention | sf_cold | sf, 1.98 V, 0 C | vg | 0.6601 | no row | no row | schematic |
| offset | sf_cold | sf, 1.98 V, 0 C | offset_v sigma | 0.01197 | at most 0.54 | met | schematic |
| access | ss_cold_wire_high | ss, 1.62 V, 0 C, wire 1.15 | | | | could not run | |
| access_schematic | ss_cold_wire_high | ss, 1.62 V, 0 C, wire 1.15 | t_access_ns | 2.767 | at most 5.0; stretch at most 4.0 | met | schematic |
| access_schematic | ss_cold_wire_high | ss, 1.62 V, 0 C, wire 1.15 | split_v | 1.596 | at least 0 | met | schematic |
| retention | ss_cold_wire_high | ss, 1.62 V, 0 C, wire 1.15 | errors | 0 | at most 0 | met | schematic |
| retention | ss_cold_wire_high | ss, 1.62 V, 0 C, wire 1.15 | split_min | 1.221 | no row | no row | schematic |
| retention | ss_cold_wire_high | ss, 1.62 V, 0 C, wire 1.15 | vg | 0.399 | no row | no row | schematic |
| access | ss_cold_wire_low | ss, 1.62 V, 0 C, wire 0.85 | | | | could not run | |
| access_schematic | ss_cold_wire_low | ss, 1.62 V, 0 C, wire 0.85 | t_access_ns | 2.821 | at most 5.0; stretch at most 4.0 | met | schematic |
| access_schematic | ss_cold_wire_low | ss, 1.62 V, 0 C, wire 0.85 | split_v | 1.59 | at least 0 | met | schematic |
| retention | ss_cold_wire_low | ss, 1.62 V, 0 C, wire 0.85 | errors | 0 | at most 0 | met | schematic |
| retention | ss_cold_wire_low | ss, 1.62 V, 0 C, wire 0.85 | split_min | 1.221 | no row | no row | schematic |
| retention | ss_cold_wire_low | ss, 1.62 V, 0 C, wire 0.85 | vg | 0.399 | no row | no row | schematic |
| access | ff_hot_wire_high | ff, 1.98 V, 100 C, wire 1.15 | | | | could not run | |
| access_schematic | ff_hot_wire_high | ff, 1.98 V, 100 C, wire 1.15 | t_access_ns | 2.665 | at most 5.0; stretch at most 4.0 | met | schematic |
| access_schematic | ff_hot_wire_high | ff, 1.98 V, 100 C, wire 1.15 | split_v | 1.909 | at least 0 | met | schematic |
| retention | ff_hot_wire_high | ff, 1.98 V, 100 C, wire 1.15 | errors | 0 | at most 0 | met | schematic |
| retention | ff_hot_wire_high | ff, 1.98 V, 100 C, wire 1.15 | split_min | 1.46 | no row | no row | schematic |
| retention | ff_hot_wire_high | ff, 1.98 V, 100 C, wire 1.15 | vg | 0.3055 | no row | no row | schematic |
| access | ff_hot_wire_low | ff, 1.98 V, 100 C, wire 0.85 | | | | could not run | |
| access_schematic | ff_hot_wire_low | ff, 1.98 V, 100 C, wire 0.85 | t_access_ns | 2.689 | at most 5.0; stretch at most 4.0 | met | schematic |
| access_schematic | ff_hot_wire_low | ff, 1.98 V, 100 C, wire 0.85 | split_v | 1.898 | at least 0 | met | schematic |
| retention | ff_hot_wire_low | ff, 1.98 V, 100 C, wire 0.85 | errors | 0 | at most 0 | met | schematic |
| retention | ff_hot_wire_low | ff, 1.98 V, 100 C, wire 0.85 | split_min | 1.46 | no row | no row | schematic |
| retention | ff_hot_wire_low | ff, 1.98 V, 100 C, wire 0.85 | vg | 0.3055 | no row | no row | schematic |
| access_schematic, offset | ss_hot | ss, 1.62 V, 100 C | split over offset sigma | 157.8 | at least 3 | met | schematic |
| access_schematic, offset | ff_cold | ff, 1.98 V, 0 C | split over offset sigma | 163.9 | at least 3 | met | schematic |
| access_schematic, offset | ff_hot_low | ff, 1.62 V, 100 C | split over offset sigma | 137.7 | at least 3 | met | schematic |
| access_schematic, offset | fs_hot | fs, 1.62 V, 100 C | split over offset sigma | 163.7 | at least 3 | met | schematic |
| access_schematic, offset | sf_cold | sf, 1.98 V, 0 C | split over offset sigma | 160.6 | at least 3 | met | schematic |

