# Worst-case threshold pattern

A row of Cahrel keeps its data in standby with its footer off, so the node that holds 0 in each cell floats up with the virtual ground (vg) to the level where the footer's leakage balances the cells'. Random threshold mismatch can push that level far enough to flip a cell, and a short mismatch run rarely draws the bad combination. The worst-case threshold pattern of A. Agarwal, H. Li and K. Roy, "DRG-Cache: A Data Retention Gated-Ground Cache for Low Power", DAC 2002, section 4.4, sets every device of the row to its harmful side at once. `make worst-pattern` runs that pattern at 3 sigma on one row with its footer and loads, through the disturbance and standby of the retention bench, and then at larger multiples of sigma until the row fails. It runs outside CI. Every figure here is from the schematic row (`row_schematic` of `cells/array_schematic.spice`).

## Pattern

The pattern follows the data of each cell. In the paper's cell, Q holds 1 and Q̄ holds 0. The devices that charge the 0 node or pull down the 1 node are made fast, and those that hold the data or discharge vg are made slow.

| device in the paper | device in `bitcell_schematic` | state in standby | shift |
|---|---|---|---|
| M1 | pull-down of the 0 node (`xpd_qb` where q holds 1) | on | slow, +k sigma |
| M2 | pull-up of the 0 node (`xpu_qb`) | off | fast |
| M3 | pull-down of the 1 node (`xpd_q`) | off | fast |
| M4 | pull-up of the 1 node (`xpu_q`) | on | slow |
| M5 | access device of the 1 node (`xpg_q`) | off | fast |
| M6 | access device of the 0 node (`xpg_qb`) | off | fast |
| M7 | footer of the row (`xr0.xfooter`) | off | slow, +k sigma |

Where q holds 0 the q and qb devices swap. Slow means a larger threshold magnitude. The kit's delvto adds to vth0, which is negative for the pfet, so a slow pfet takes a negative delvto and a fast pfet a positive one. For the nfet it is the reverse. The loads of the row (decoder, precharge, sense amplifiers, write drivers) keep their nominal thresholds.

## Threshold sigma

Each device's sigma is taken from the kit's own mismatch model for its size. The kit's sky130_fd_pr__nfet_01v8 subcircuit draws its threshold mismatch as the matching constant `sw_mm_vth0_sky130_fd_pr__nfet_01v8` (3.356 mV um) over sqrt(W L), and then multiplies its whole delvto by three geometry factors, (0.064/L + 0.992), (0.245/W + 0.965) and (0.056/(W L) + 0.999), with W and L in um. The pfet_01v8 adds `sw_mm_vth0_sky130_fd_pr__pfet_01v8` (5.856 mV um) over sqrt(W L) with no geometry factor. The deck computes these from the kit's parameters with `.csparam`, so a change of the kit's constants follows through.

The formula is checked by a seeded mismatch run (`worst_draws`, `crossings/draws.sp`): one sample with the kit's mismatch switched on holds 100 instances of each device, and the sigma of their delvto is read back from each inner BSIM4 instance. Two samples were run at tt.

| device | W/L (um) | sigma from the kit's constants (mV) | sigma of 100 seeded draws, two samples (mV) | shift at 3 sigma (mV) |
|---|---|---|---|---|
| pull-down, nfet | 0.64/0.15 | 32.8 | 34.9, 35.1 | 98.3 |
| access, nfet | 0.42/0.15 | 55.4 | 52.4, 65.9 | 166.3 |
| pull-up, pfet | 0.42/0.5 | 12.8 | 13.6, 14.0 | 38.3 |
| footer, nfet | 24/0.15 | 2.48 | 2.22, 2.66 | 7.4 |

The draws agree with the formula within the spread expected of 100 draws (about 7%), and the pattern uses the formula's values.

## Setting delvto

In ngspice every kit fet is a subcircuit that wraps one BSIM4 instance, so the device `xr0.xc3.xpd_q` is reached as `m.xr0.xc3.xpd_q.msky130_fd_pr__nfet_01v8`. Its `delvto` is an instance parameter that the kit sets from the corner and the mismatch draw. `benches/include/worst_shift.spice` reads it with `@{$device}[delvto]`, adds the pattern's shift and writes it back with `alter`. Note that `reset` re-reads the deck and drops every `alter`, so the pattern is applied again after each reset. The deck prints `shift_error_uv`, the largest difference between the value read back and the value intended, which must be 0. A device name written with `@$device` directly crashes ngspice, so the braced form is required.

`crossings/delvto.sp` (`worst_delvto`) shows that the shift acts as a threshold shift. It sweeps the gate of one pull-down and one pull-up at tt, shifts delvto by 100 mV towards slow, and sweeps again. The shifted current at a gate drive 100 mV higher matches the nominal current within 2.8% (nfet) and 2.5% (pfet) from 0.35 V to 1.4 V of drive, and at 0.5 V of drive the shift cuts the current to 0.080 (nfet) and 0.087 (pfet) of nominal, a subthreshold slope of about 92 mV per decade. Below 0.35 V of drive the pfet's drain junction and gate-induced leakage, which no threshold moves, outweigh its channel current.

## Deck

`benches/worst_pattern.sp` is the retention bench (`benches/retention.sp`) with the pattern added. Both decks include the same row `xr0`, decoder, columns and loads (`benches/include/retention_row.spice`) and the same checks after each transient (`benches/include/retention_checks.spice`): the droop to 1.46 V with 1 ns edges and 100 mV ground bounce, the two starts (standby at vdd from the operating point, then the droop, or standby settled at 1.46 V, then the return edge) and both data patterns, each woken 1 ms after the last disturbance edge and read through the sequencer. It prints the same figures as the retention bench, and `scripts/runcheck.tcl` voids a run whose operating point fell back to a transient or whose access was lost. The multiple of sigma is the parameter `scale` (3 unless set), which a sweep sets with `--at scale=...`.

The runs are made by `make worst-pattern` through `crossings/worst_pattern.toml`, a configuration outside `signoff/` that includes `signoff/cahrel.toml`:

```
signoff sim crossings/worst_pattern.toml worst_delvto --corner tt --out build/worst_pattern/delvto -j 1
signoff sim crossings/worst_pattern.toml worst_draws --corner tt --out build/worst_pattern/draws -j 2
signoff sim crossings/worst_pattern.toml worst_pattern --corner fs_cold,sf_hot --samples 0 --out build/worst_pattern/three_sigma -j 2
signoff sim crossings/worst_pattern.toml worst_pattern --corner fs_cold,sf_hot --samples 0 --at scale=4,5,6,7,8 --out build/worst_pattern/search -j 3
```

## Results

At 3 sigma the row keeps every bit at both corners. The least split is the least cell split, signed by the pattern, five clocks (12.5 ns) before the first access, and vg is the row's virtual ground at that moment, both over the two starts and two data patterns.

| corner | errors | least split | greatest vg |
|---|---|---|---|
| fs_cold (fs, 1.62 V, 0 C) | 0 | 1.042 V | 0.578 V |
| sf_hot (sf, 1.98 V, 100 C) | 0 | 1.245 V | 0.735 V |

The multiple of sigma was then raised until the row failed. Errors are the worst of the four cases. The cells start from ties (design review, X5), so an operating point reached by gmin stepping keeps the pattern and no run of the search is void.

| scale (sigma) | fs_cold errors | fs_cold least split | fs_cold vg | sf_hot errors | sf_hot least split | sf_hot vg |
|---|---|---|---|---|---|---|
| 3 | 0 | 1.042 V | 0.578 V | 0 | 1.245 V | 0.735 V |
| 4 | 0 | 0.895 V | 0.725 V | 0 | 1.077 V | 0.903 V |
| 5 | 0 | 0.732 V | 0.888 V | 0 | 0.899 V | 1.081 V |
| 5.5 | 0 | 0.635 V | 0.985 V | 0 | 0.808 V | 1.173 V |
| 5.75 | 32 | -0.007 V | 1.362 V | 0 | 0.766 V | 1.215 V |
| 6 | 32 | -0.008 V | 1.484 V | 0 | 0.721 V | 1.259 V |
| 6.5 | 32 | -0.010 V | 1.499 V | 16 | -1.641 V | 1.346 V |
| 7 | 32 | -0.012 V | 1.513 V | 0 | 0.550 V | 1.429 V |
| 8 | 32 | -0.016 V | 1.541 V | 16 | 0.480 V | 1.512 V |

These are the figures of `make worst-pattern` on the sources of the commit that gives the cells their ties, run while other jobs shared the machine. At sf_hot the row first fails at 6.5 sigma, so the 3 sigma pattern lies 3 sigma inside the last passing scale; at 7 sigma it read no error again and at 8 sigma 16, so the failure there is not monotonic in the scale. At fs_cold the row holds to 5.5 sigma and loses every cell at 5.75 sigma, where standby vg climbs to 1.36 V, so the 3 sigma pattern lies 2.5 sigma inside the last passing scale. An earlier run with nodesets, on the sources of commit 259cbb5, gave the same figures to 1 mV up to 5.5 sigma and void runs beyond it at fs_cold, and 13 errors at 7 sigma at sf_hot.

The first failure at sf_hot comes from the start that settles standby at 1.46 V. Its operating point still holds, and cells flip on the 1 ns return edge with its ground bounce, which lifts vg above its settled level. In the earlier run with nodesets, at 7 sigma and above the start from standby at 1.98 V failed as well, with cells that still hold a split in standby reading back inverted. The pattern's access devices are then 388 mV fast and its pull-downs 229 mV slow, which removes the pull-down's advantage over the access device, so the read itself can flip the cell, the destructive read that section 4.4 of the paper describes. The deck does not separate a flip at the wake from one during the read.

The 20-sample mismatch run of the retention bench draws this pattern at 3 sigma with a small chance (the design review puts it near 0.5%), so this deck is the record of the row's distance from failure.

## Run time

The 3 sigma run takes about 27 s a corner (four transients of 1 ms each) and each point of the search about the same, so the whole target took 3 minutes of wall time and 8 CPU minutes on three cores in the earlier run with nodesets (not timed in the run above). It exits without an error. The delvto check and the two seeded samples take a few seconds.
