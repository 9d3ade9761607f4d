# Characterisation method

This note gives the benches and definitions that ENSUB uses for every cell and corner, and the figures that decided them. Figures name the run that made them.

## Netlists

Each cell is extracted from libs.ref/sky130_fd_sc_hd/mag with the kit's magicrc. The libraries use Magic's resistance extraction without the diffusion contacts (`[extract] parasitics = "rc_wires"`). Magic runs `extract do resistance`, `extresist all` and `ext2spice extresist on` with a copy of the kit's technology file in which the contact resistance of n+ and p+ diffusion is zero, so the netlist keeps the resistance of the diffusion sheet, poly, li1, mcon and met1 and every capacitor of the extraction. The writer keeps the one subcircuit, puts its ports in the order of the kit's SPICE view, strips the `**FLOATING` tags that ngspice refuses, and compares device count, model, W and L with the kit's SPICE view. Any difference stops the run. The same netlist is handed to `signoff` as `extracted`.

| setting | Magic | resistance classes set to zero |
|---|---|---|
| `c` | `extract all`, `ext2spice lvs`, `ext2spice cthresh 0` | every resistor left out |
| `rc` | as `c`, with `extract do resistance`, `extresist all`, `ext2spice extresist on` | none |
| `rc_wires` | as `rc` | n+ and p+ diffusion contacts |
| `rc_ncontacts` | as `rc` | p+ diffusion contacts |
| `rc_pcontacts` | as `rc` | n+ diffusion contacts |

### Where the resistance sits

A resistance extraction slows the large drivers by the resistance in series with their output stack. We measure it as the nodal resistance of each net of the stack: the stack current is split evenly over the output fingers, and the figure is the mean voltage of the terminals on one side less that of the other side, over the current. `ensub report resistance` extracts each cell once with every class and once for each class alone (the others set to zero in the copy of the technology file). reports/resistance.md holds the whole table (run of 2026-12-20 at 0321d8c). The pull-up of ebufn_8 and the pull-down of einvp_2 read, in ohm:

| cell, stack | net | every class | diffusion contacts | li1 | diffusion | mcon |
|---|---|---|---|---|---|---|
| ebufn_8 pull-up | Z | 151.0 | 146.2 | 1.4 | 3.3 | 0.0 |
| ebufn_8 pull-up | a_407_309# | 305.7 | 178.2 | 110.6 | 10.2 | 0.0 |
| ebufn_8 pull-up | VPWR | 155.7 | 146.2 | 3.6 | 3.5 | 0.4 |
| einvp_2 pull-down | Z | 197.7 | 185.0 | 0.2 | 12.5 | 0.0 |
| einvp_2 pull-down | a_204_47# | 405.5 | 277.5 | 93.1 | 34.8 | 0.0 |
| einvp_2 pull-down | VGND | 128.2 | 92.5 | 3.5 | 29.0 | 1.3 |

Poly, met1 and the wells add nothing to these nets. The diffusion contacts carry most of the resistance, at the technology file's 185 ohm for each n+ cut and 585 ohm for each p+ cut, and li1 carries the rest on the inner node, where one strip joins the fingers. The nfet_01v8 and pfet_01v8_hvt cards of the tt corner (libs.ref/sky130_fd_pr/spice, `*__tt.pm3.spice`) use rdsmod = 0, so their source and drain resistance, rdsw = 65.97 ohm um for the nfet and 531.92 ohm um for the pfet, sits inside the channel current. Their sheet term rsh = 1 ohm is multiplied by nrd and nrs, which the extracted device lines do not set, so it is zero. The cards have no contact term. They were fitted to measured transistors, whose contacted diffusion lies inside the measured current, so a contact resistance from the extractor may be counted twice, and the card alone cannot say how much. The choice below was made on the kit's tables.

The resistance extraction also writes the capacitance differently. Magic spreads the capacitance of each net that it splits over the net's nodes as capacitance to VNB, so an inner net's coupling to its neighbours is grounded, and ports keep their coupling capacitors. einvp_2's a_27_47# carries 1.07 fF in all with `c` and 0.92 fF to VNB alone with `rc`. The Z capacitance that the rail-step bench measures at tt_025C_1v80 moves from 1.77 to 2.22 fF on einvn_1, from 1.86 to 2.01 fF on einvp_2 and from 8.39 to 8.69 fF on ebufn_8 (the kit's Liberty gives 1.99, 2.44 and 9.75 fF), alike with `rc` and `rc_wires`, so the candidates below differ from `c` in that as well as in their resistors.

### Choice of netlist

Five candidates were built in build folders of their own at tt_025C_1v80 (configs/variant_*.toml, `ci/candidate.sh CONFIG`, 2026-12-20, on the tree of 0321d8c) and compared with `ensub report netlists` (reports/netlists.md). Every candidate is held to the same rule: among the candidates that leave no cell's data median above 10 %, the lower kit median is taken, and where every candidate leaves one, the lower kit median is taken all the same. The kit median is signoff's reference figure over the data and enable entries.

| candidate | kit median % | ebufn_2 | ebufn_8 | einvn_1 | einvn_4 | einvp_2 | einvp_8 |
|---|---|---|---|---|---|---|---|
| c | 8.67 | 6.08 | 13.58 | 9.83 | 6.84 | 5.47 | 16.10 |
| rc | 11.60 | 12.79 | 3.80 | 16.87 | 13.80 | 12.98 | 7.11 |
| rc_wires | 6.26 | 4.95 | 9.20 | 12.34 | 3.90 | 3.89 | 8.68 |
| rc_ncontacts | 10.39 | 8.15 | 5.25 | 13.57 | 11.34 | 10.96 | 9.53 |
| rc_pcontacts | 7.71 | 9.34 | 4.47 | 14.84 | 7.40 | 4.82 | 5.14 |

The cell columns are data medians in percent. Every candidate leaves a cell above 10 %, so the lowest kit median decides, and `rc_wires` is taken. It leaves einvn_1 at 12.34 %, which reports/kit-corner.md names and signoff/pending's `ensub:extract:resistance` row carries. With every resistor the x8 drivers come to 3.8 and 7.1 % of the kit, but the four smaller cells go to 12.8 to 16.9 %, slower than the kit, so the full network fits the x8 drivers only. At the review's point (ebufn_8 A rise at 0.05313 ns and 0.3906 pF, kit rise_transition 1510.3 ps) `ensub check resistance` gave a slew of 1057.0 ps with `c`, 1160.1 ps with `rc_wires` and 1447.2 ps with `rc` (configs/variant_rc_wires.toml and configs/variant_rc.toml, 2026-12-20).

### Network size and options

The options stay as they are for every candidate. `ensub check options` on the full network (`rc`, 2026-12-20) ran the first point of every arc edge, enable and disable benches included, once with gmin, abstol and chgtol ten times smaller and once with a ten times smaller step: all 72 decks gave their values, worst 4 % of the bound, at 5.98 s of ngspice CPU a deck. `rc_wires` gave the same count at 5.58 s a deck, worst 4 % of the bound. The stall of design review R11 came from the 1 ohm switch that held Z, which the enable bench no longer has, so the network is not reduced. The writer can short every resistor below `[extract] merge_ohms` (a merged node keeps the name of a port, then of a device terminal), and the configuration leaves it unset. Only 21 of the 320 resistors of ebufn_8's full network lie below 1 ohm.

The resistors cost time. Characterisation of the six cells at tt_025C_1v80 took 2.39 s of ngspice CPU a deck with `c` and 4.62 s with `rc_wires` (5.01, 5.06 and 5.17 s with `rc`, `rc_ncontacts` and `rc_pcontacts`), each from an empty cache with up to eight ngspice processes on the eight cores (reports/netlists.md). Both libraries came out the same to the byte when `rc` and `rc_wires` were characterised a second time.

### Nets of a resistance extraction

A resistance extraction renames device terminals (einvp_2: `X1 a_204_47.t3 A.t0 Z.t1 VNB.t4 ...`), so no terminal is named Z or VPWR. ensub.nets joins the nodes of each resistor network into one net, named after its port (Z) or after the stem of its nodes with Magic's `#` (a_204_47#). A resistor on a node that no device, capacitor or other resistor touches, or with an unreadable value, fails with the file and line. The disable bench's reference copy, `ensub check busload` and the pull-down fault patch look terminals up by net. The reference copy moves only the device terminal to its extra rail and keeps the supply's resistors.

### Second simulation of the resistance

`ensub check resistance` checks the pull-up resistance of ebufn_8 at A rise, 0.05313 ns and 0.3906 pF. It computes the nodal resistance of Z, the inner node a_407_309# and VPWR in the configured netlist and checks each against an ngspice DC run of that net's resistors with the same currents (within 0.5 %). It then adds the three as lumped resistors to a C-only extraction of the cell, in series with the same device terminals, and simulates the point on the C-only, the configured and the lumped netlists. The lumped netlist's slew increase over C-only must agree with the configured netlist's within 25 %, which fails a factor of 2. On the chosen netlists (configs/variant_rc_wires.toml, 2026-12-20) the nets gave 4.74, 127.43 and 9.43 ohm, the same to 0.01 ohm in the DC runs, and the slew rose by 99.4 ps lumped against 103.1 ps extracted. With every resistor (configs/variant_rc.toml) they gave 151.0, 305.7 and 155.7 ohm, and the slew rose by 389.3 ps lumped against 390.2 ps extracted. A plain sum of the resistors between VPWR and Z is no such check: it is 13.2 kohm over 112 resistors on that network and predicts 18 times the measured shift.

## Simulation

Every deck loads the tt section of libs.tech/combined/sky130.lib.spice through its expanded `.include` lines, at 25 C, with

```
.option method=gear reltol=1e-4 gmin=1e-15 abstol=1e-15 chgtol=1e-18
```

gmin, abstol and chgtol are set far below the default so that they stay below the devices' own currents at the lowest rung. The disable benches replace reltol by 1e-5 (Time step, below). The device bench (below) gives, for a 1 um device at 0.35 V (`ensub --config configs/ensub.toml devices`, ngspice-45, 2026-12-20):

| device, W 1 um, L 0.15 um | off current, VGS 0, VDS 0.35 V | on current, VGS = VDS = 0.35 V | gmin × 0.35 V | abstol | off current with gmin, abstol and chgtol ten times smaller |
|---|---|---|---|---|---|
| nfet_01v8 | 4.47e-14 A | 3.68e-10 A | 3.5e-16 A (1/128 of the off current) | 1e-15 A (1/45) | 4.44e-14 A (−0.7 %) |
| pfet_01v8_hvt | 1.13e-14 A | 2.74e-11 A | 3.5e-16 A (1/32) | 1e-15 A (1/11) | 1.09e-14 A (−2.8 %) |

The currents that move Z are the on currents, 27 000 times abstol and more. The off currents set the leakage and the tail of the disable current, and there the margin is one to two decades: ngspice places gmin across every junction, so the pfet_01v8_hvt off current moves by 2.8 percent when the three options are ten times smaller. Cell leakage is not rerun with the tighter options; the device figures suggest a shift of a few percent at 0.35 V. `ensub check options` runs the first table point of every arc edge (smallest slew and load) again with all three ten times smaller and requires the written table value to agree within 5 percent or 2 ps. The deck text starts with the SHA-256 of every included file and the ngspice version, and the SHA-256 of the whole text is the cache key. Each ngspice process runs with one thread in its own worker folder. The corners of one characterisation run side by side on a single pool of `--workers` processes, so the few long decks that end one corner's refinement round run beside another corner's decks instead of leaving cores idle. The results do not depend on the order.

Thresholds, slew derate, units, templates and the normalized driver waveform are read from the header of sky130_fd_sc_hd__tt_025C_1v80.lib. Delays run from the input's 50 percent point to the output's 50 percent point. Slews run from 20 to 80 percent and are multiplied by slew_derate_from_library. The input edge is the kit's driver waveform interpolated at the table's slew, a ramp whose full swing lasts the slew divided by 0.6.

### Time step

ngspice limits its internal step to the `tran` step argument, and on most of our decks that limit, not the truncation-error control, sets the time points. The step of every transient is therefore the window (or, for the charge bench, the ramp) divided by a count of points set in `[simulation.points]` of configs/ensub.toml for each bench kind and class of corner. A rung's class is above or below the nfet_01v8 Vth (constant current) of the device bench, so tt_025C_1v28 to tt_025C_0v70 are above and tt_025C_0v60 to tt_025C_0v35 below. The counts in force are:

| bench kind | kit corner | rungs above the Vth | rungs below the Vth |
|---|---|---|---|
| A to Z (data) | 200 | 2000 | 2000 |
| enable | 2000 | 2000 | 2000 |
| disable | 100 | 100 | 2000 |
| charge, a ramp | 50 | 50 | 50 |
| whole-design path | 100 | 200 | 100 |
| two-stage chain | 200 | 2000 | 2000 |

The counts come from `ensub report steps` (reports/steps.md). It runs one deck of every bench kind for each cell at tt_025C_1v80, tt_025C_0v80, tt_025C_0v40 and tt_025C_0v35: A to Z and enable at the kit's first slew and at the kit's last slew scaled by the corner's time scale, each across the first and last index load, both disable edges at the same two slews, the full-swing Z charge, four cases of synth/tristate_bus.v mapped onto the kit corner's library, and the two-stage chain at the kit corner, where it is used. To these it adds a probe at every judged crossing in the results at hand and every disable slew of einvn_1 and einvp_2 at tt_025C_0v50 and tt_025C_0v40. Each deck runs at 2000, 1000, 400, 200 and 100 points (charge 50, 25, 10 and 5) under trtol 7 (ngspice's default), 3 and 2, and against a reference at reltol 1e-5 and four times the points of today's setting. trtol=1 is not among them, because it stalled whole decks (design review K7). A setting passes a kind and class when every deck ran, took no more CPU than today's setting on that deck, and stayed within a tenth of the bound (0.5 % or 0.2 ps, whichever is larger) of the reference, or at a crossing probe kept its verdict. Where today's setting is itself past the tenth on a deck, a candidate may be no further from the reference there than today's. The trtol of least total CPU among those that leave every kind and class a passing count is taken, and at that trtol each kind and class takes its cheapest passing count.

The rule had to admit today's deviations because today's setting misses the tenth on 37 of the study's decks, most of them output slews at slow edges below the threshold. The worst is ebufn_8's A to Z fall_transition at tt_025C_0v35 and a 1.423 ms input slew, 181.7 us against a reference of 174.4 us (4.2 %, 84 % of the bound). trtol 2 at 2000 points brings that deck to 1.2 %, but it took more CPU than today's setting on 14 of the 25 data decks below the threshold, and at fewer points it was further from the reference than today's, so the data and enable benches of the rungs keep 2000 points and these deviations stand in signoff/pending (`ensub:steps:`). At the kit corner the enable bench keeps 2000 points for the same reason (einvn_1's TE_B to Z fall_transition at 1.5 ns, 60.40 against 60.07 ps). The rule took trtol 7, that is no trtol in the option string, because trtol 3 and 2 left the data, enable and disable benches below the threshold no passing count (at 2000 points they took more CPU than today's setting on 14 to 23 decks of each, and at fewer points they were further from the reference than today's on 3 to 20). The charge bench keeps 50 points a ramp although the study passed 5 at the kit corner: the follower case of tests/test_capacitance.py, whose inner charge flows through a B source's ddt, misses its 5 % at 25 points and below. signoff writes its own reltol, chgtol, trtol and abstol after the `[spice] options` that we give it, so of our option string only gmin reaches its decks.

The disable benches run at reltol 1e-5 (`[simulation] disable_reltol`). At reltol 1e-4, einvp_2's 0 to Z delay at tt_025C_0v40 and a 10 ps slew came out 240.3 ns against 246.1 ns at reltol 1e-5 (2.4 %); four times the points did not move it and ten times moved it by 0.4 % (trial of 2026-12-21 with the study's decks). The delay is read from written current samples, and the samples are joined in the logarithm of the current when its crossing is searched, because the channel current decays exponentially while the enable ramp turns the stack off; a straight line between samples h apart on a current that falls with time constant τ puts the crossing late by about h²/(8τ), which is 0.5 ns for the 14.8 ns step of einvn_1's 445 ns disable deck at 0.50 V. Near the zero of a disable delay along the slew axis the delay is the small difference of two instants deep inside a slow ramp, and it follows the step there: einvn_1's 1 to Z delay at tt_025C_0v50 and 445.2 ns is -0.767 ns at 2000 points, -0.322 ns at 8000 and -0.320 ns at 32 000 and 128 000, and einvp_2's 0 to Z delay at tt_025C_0v40 and 772.5 ns is 9.7 ns at 2000 points, 11.3 ns at 8000 and 13.6 ns at 32 000 and above (the same trial). The crossing probes beside such points missed their 2 ps floor at every setting of the study, and those arcs are left out of the rung's library for their probe (Grids on a rung); the deviations are listed under `ensub:steps:below/disable`.

A deck that stalls holds its worker until it ends, and the runner sets no limit in seconds. ngspice offers no limit by count that would end it as a failed point: it accepts `itl5`, the SPICE limit on the total transient iterations, and ignores it (a transient of 10 017 points ran to its end with `itl5=20`), and `itl4` only cuts the step of a time point that does not converge. The chosen setting was therefore run over the whole CI scope before it was taken, and that run finished: the kit corner in 20.4 minutes on eight workers and the three CI rungs in 20.3 minutes on eight and then six (reports/ci-budget.md). Of the other candidates only the study's decks were run, and a run of 0.35 V decks at trtol 2 or 3 and 100 to 400 points that failed is listed in reports/steps.md.

### Sign-off options

signoff's own decks take the options of a configuration's `[spice] options`, and without them ngspice's defaults, among them gmin 1e-12 S. Every signoff configuration that names corners (signoff/kit.toml, signoff/ladder-ci.toml, signoff/ladder-full.toml) now sets exactly the option string above. `ensub signoff-scope` writes it into the ladder scope files from `[simulation] options`, signoff/kit.toml carries a copy, and `ensub check signoff-options` (the first CI stage) compares every copy with the configuration value for value and fails on a missing, extra or different option.

The review of main at 11fdb21 reran signoff's own deck of einvp_2 TE to Z rise at tt_025C_0v40 (trials 14 and 15 of its arcs item in the ladder-ci report) with only the options changed. At gmin 1e-12 S the floating Z drifted 14.4 mV (at the grid point) and 33.2 mV (between grid points) before the TE ramp, and the delays were 374.24 us at 683.1 us and 55.7 fF and 254.48 us at 548.2 us and 17 fF. With gmin alone set to 1e-15 S the drift fell to 0.086 and 0.22 mV and the delays rose to 404.86 and 278.45 us, 8 percent. Tightening reltol, abstol and chgtol a hundredfold and the step tenfold at either gmin moved the delays by under 0.3 percent. gmin across the device junctions puts about 1.4 pA into the floating Z against about 4 fA of leakage from the off pfets, so the drift that the earlier `tool:` rows put down to signoff's reltol and abstol came from gmin (design review T1).

## Device bench

The device bench sweeps one nfet_01v8 and one pfet_01v8_hvt (W 1 um, L 0.15 um), the two device types of all six cells, from the same expanded tt includes and options as the cell decks, at 25 C. Each device has its own deck (ensub/decks/device.sp). The gate is swept from 0 to 1.8 V in 1 mV steps at |VDS| = 50 mV and again at 1.8 V, and an operating point with VGS = VDS = VDD is solved for the kit corner and every rung. The pfet's gate and drain sit below its grounded source and bulk, so every pfet figure is a magnitude. `ensub devices` writes build/devices/devices.json.

- Vth (constant current) is the VGS at which |ID| = 100 nA × W/L, with log|ID| interpolated linearly between sweep points.
- Vth (max gm) is where the tangent at the largest gm meets ID = 0, less VDS/2, at |VDS| = 50 mV.
- S is the inverse slope of a least-squares line of log10|ID| against VGS over the sweep points from a tenth of the threshold current up to it, at 50 mV, and m = S / (VT ln 10).
- The DIBL coefficient is the drop of the constant-current Vth from |VDS| = 50 mV to 1.8 V over 1.75 V.
- The on current is |ID| at VGS = VDS = VDD.
- The off current is |ID| at VGS = 0 and VDS = VDD, from an operating point at every supply. At the lowest rung the operating point is solved once more with gmin, abstol and chgtol ten times smaller.

A hand calculation runs every time. It reads |ID| off the sweep at Vth and at Vth − S. The ratio must be 10 within 5 percent, and m computed from the two readings, (V_top − V_bottom) / (VT ln(I_top / I_bottom)), must agree with the fitted m within 5 percent. A second simulation reads the off current at the lowest rung: a DC sweep of the drain from 0 to 1.8 V at VGS = 0, read with log|ID| interpolated, must agree with the operating point within 5 percent (it agrees to 0.002 percent on both devices, so a swapped gate level or device would show). The command fails when either device misses either check, or when fewer than three listed rungs lie below the nfet_01v8 constant-current Vth.

The decade below the constant-current Vth lies in moderate inversion, so S and m come out above their weak-inversion values. On a trial sweep of the nfet, lower decades gave 93.9, 88.6 and 86.9 mV/decade (m 1.59, 1.50 and 1.47), the last from 0.32 to 0.40 V.

The model study fits its delay ratio between VDD1 = 0.50 V and VDD2 = 0.40 V (`fit` under [study] in the configuration), where the cell's devices run at VGS = VDS = VDD, well below Vth. The figures from the decade below Vth do not hold there, so with a [study] section the bench sweeps the gate twice more, at |VDS| = VDD1 and at |VDS| = VDD2, and takes window figures from the sweep points with VDD2 ≤ VGS ≤ VDD1:

- The window m is 1 / (VT ln 10) over the slope of a least-squares line of log10|ID| against VGS, at |VDS| = VDD2.
- The window DIBL coefficient η is m VT ln(I(VDD1) / I(VDD2)) / (VDD1 − VDD2), with both currents taken at the same VGS from the two sweeps and averaged over the window. Its spread over the points is kept beside it.

Two further checks run on the window with the same 5 percent limit. m computed from |ID| read off the VDD2 sweep at the two window ends must agree with the fitted m. The on-current ratio I(VDD1) / I(VDD2) from the operating points at VGS = VDS = VDD must agree with exp((1 + η)(VDD1 − VDD2) / (m VT)), which is predicted from the sweeps alone. The command fails when either device misses either window check. Without a [study] section the window sweeps are not run and devices.json has no window figures.

Figures from `ensub --config configs/ensub.toml devices`, ngspice-45, 2026-12-20:

| figure | nfet_01v8 | pfet_01v8_hvt |
|---|---|---|
| Vth, constant current (V) | 0.694 | 0.897 |
| Vth, max gm (V) | 0.746 | 0.863 |
| Vth, constant current at VDS 1.8 V (V) | 0.600 | 0.769 |
| S (mV/decade) | 108.1 | 155.9 |
| m | 1.83 | 2.63 |
| DIBL (mV/V) | 54.1 | 72.9 |
| hand check, current ratio over one decade | 9.97 | 9.76 |
| hand check, m from the two read-off currents and fitted | 1.830, 1.827 | 2.663, 2.635 |
| m, 0.40 to 0.50 V at VDS 0.40 V | 1.513 | 1.512 |
| DIBL coefficient η, 0.40 to 0.50 V (mV/V) | 57.6 | 56.3 |
| η over the window points (mV/V) | 56.3 to 58.9 | 55.0 to 57.3 |
| window check, m from the currents at 0.40 and 0.50 V and fitted | 1.514, 1.513 | 1.514, 1.512 |
| window check, on-current ratio I(0.50 V) / I(0.40 V) from the operating points and predicted | 15.11, 15.19 | 15.06, 15.18 |

| VDD (V) | nfet_01v8 on current (uA) | pfet_01v8_hvt on current (uA) | nfet_01v8 off current (A) | pfet_01v8_hvt off current (A) |
|---|---|---|---|---|
| 1.8 | 476.9 | 133.7 | 2.17e-13 | 1.52e-12 |
| 1.28 | 196.1 | 37.23 | 1.36e-13 | 2.82e-14 |
| 1.1 | 109.1 | 14.79 | 1.14e-13 | 1.46e-14 |
| 0.95 | 48.53 | 4.037 | 9.70e-14 | 1.30e-14 |
| 0.8 | 11.06 | 0.509 | 8.18e-14 | 1.25e-14 |
| 0.7 | 2.268 | 0.0987 | 7.25e-14 | 1.22e-14 |
| 0.6 | 0.276 | 0.0163 | 6.38e-14 | 1.19e-14 |
| 0.5 | 0.0225 | 0.00182 | 5.58e-14 | 1.16e-14 |
| 0.45 | 0.00588 | 0.000497 | 5.19e-14 | 1.15e-14 |
| 0.4 | 0.00149 | 0.000121 | 4.82e-14 | 1.14e-14 |
| 0.35 | 0.000368 | 0.0000274 | 4.47e-14 | 1.13e-14 |

Five listed supplies (0.60 V and below) lie below the nfet_01v8 Vth, and the 0.70 V rung lies 6 mV above it. pfet_01v8_hvt is the weaker device at every supply.

## Supply ladder

The ladder runs at tt and 25 C. Its top rung is the lowest supply of any sky130_fd_sc_hd Liberty file in the kit, read from each file's name and checked against its operating_conditions (1.28 V, from ss_n40C_1v28). configs/ensub.toml lists the rungs below it, 1.10, 0.95, 0.80, 0.70, 0.60, 0.50, 0.45, 0.40 and 0.35 V, and builds all of them (`lowest_built = 0.35`). Corners are named as the kit names its own (tt_025C_0v60). `ensub check coverage` requires an `ensub:ladder:` row for every listed rung that a configuration does not build, and there is none in the full configuration.

configs/ci_ladder.toml is the CI scope: einvp_2 and einvn_1 at tt_025C_1v28, tt_025C_0v50 and tt_025C_0v40, the top rung and the two rungs that the study fits on. Every rung of a scope holds the same cells, because signoff judges every listed cell at every corner. signoff/ladder.toml includes the scope file that `ensub signoff-scope` writes from the configuration (signoff/ladder-ci.toml, signoff/ladder-full.toml), and CI compares the committed scope file with a fresh one.

A rung's library carries operating_conditions, nom_voltage and default_operating_conditions for the rung, and a voltage_map of the supplies that the cells' pg_pins name (VPWR and VPB at the rung's supply, VGND and VNB at 0). default_max_transition is the rung's smallest input max_transition.

## Benches

| bench | side state | Z before the edge | measured |
|---|---|---|---|
| A to Z | enable asserted | driven | cell_rise, cell_fall, rise_transition, fall_transition |
| TE or TE_B to Z (three_state_enable) | A set for the final level | held at the other rail | as above |
| TE or TE_B to Z (three_state_disable) | A set for the previous level | held 10 % of VDD from that rail | cell_rise (0 to Z), cell_fall (1 to Z) |
| input pin capacitance | each state of the other input | free | charge over a full swing |
| Z capacitance | every driver-off state | stepped at each rail | charge over the step |
| leakage | each `when` state of the kit | driven or off | power of all sources |

One deck covers one slew row of a table, and the loads are stepped with `alter` inside it. Timing senses, types, `function` and `three_state` are the kit's, and the side states follow from them.

### Enable arcs

Before the measured edge, the cell drives Z to the final level with the enable asserted. The enable is then released over 20 ps, and a 100 ohm hold conductance holds Z at the other rail for 30 intrinsic delays (1.5 ns at tt_025C_1v80). The hold opens at the start of the enable ramp. This leaves the inner stack node at the level that a recently disabled driver has. A hold from the DC operating point instead left the node charged further and made ebufn_2's enable rise 5.6 percent slower than `signoff`'s own run at 23 ps and 3.25 fF.

The hold closes over 10 ps and opens over 0.1 ps. It is a voltage-controlled current source, I = g(t) (V(Z) − V_hold), whose conductance g follows a PWL control from 0 to 10 mS, so it starts and stops without a jump (ensub/decks/hold.sp). It replaced an ngspice `sw` switch of 100 ohm, which stopped the transient ("timestep too small" in the switch) on einvp_2's enable fall at 0.35 V twice: at 136 fF when it closed in 0.1 ps, and at 1.59 fF and a 2.2 ms slew when it closed in 10 ps. On that deck the conductance gave the six other points within 0.03 percent of the switch's values. Every time point of a PWL source is written with twelve digits, because on a low rung a ramp of a few picoseconds starts after a hold of microseconds, and with six digits its points printed as one.

### Enable history

The enable delay depends on how long Z sat at the other rail, because the inner stack node charges through the A device meanwhile. The bench holds Z for 30 intrinsic delays, which agrees with the kit and with signoff's own run at tt_025C_1v80. `ensub check history` runs every enable arc again with Z held at the other rail from the DC operating point (the state of a bus held for long), at the four corners of its table, and at the kit corner also at two fixed off-grid points whose long hold was slower than the table at review: einvp_2's enable fall at 1.302 ns and 5.229 fF (design review L5) and einvn_4's enable rise at 0.1015 ns and 6.918 fF (V1). Thirteen more fixed points run on the rungs (one at tt_025C_0v50, seven at tt_025C_0v60 and five at tt_025C_0v35): the enable points of the two fresh draws of the review of main at 11fdb21 (seeds 20261221 and 20261222) whose table missed that review's own direct run after the long hold by more than 5 percent or 2 ps. A fixed point's region is its slew and load, as in `1.302ns-5.229fF`. Each point gives the delay and the output slew. A delay where the long hold is slower than the table by more than 5 percent or 2 ps, or a slew more than 5 percent or 2 ps from the table either way, stands in signoff/pending as `ensub:history:CORNER/CELL/ARC/EDGE/REGION` (with `/slew` after a slew) with its figure. The slews were first compared after that review, which found them faster after the long hold by up to 21.6 percent (einvp_2's enable fall at 0.60 V, 3475 ns and 3.033 fF), where every earlier row was a delay. The review's one data-arc survivor, ebufn_8's A to Z fall_transition at 0.35 V, 1.17e6 ns and 212.2 fF (+7.5 percent; an eightfold finer step gave the same value), is a fixed case of `ensub check arcs`, whose miss stands in signoff/pending as `ensub:offgrid:CORNER/CELL/ARC/EDGE/TABLE/REGION`. The spread, from `ensub --config configs/ensub.toml check history` on the full run of 2026-12-20 (build/reports/history-full.md has every point):

| corner | points (delays) | beyond the bound | heavy load, long hold slower by | light load, long hold slower by | largest |
|---|---|---|---|---|---|
| tt_025C_1v80 | 100 (50) | 30 | 0.3 to 2.0 % | 1.5 to 60.8 % | einvp_2 TE fall at 1.5 ns, 2.94 fF: -30.14 ps against -11.83 ps |
| tt_025C_1v28 | 96 (48) | 28 | 0.2 to 2.7 % | 1.0 to 15.1 % | einvn_4 TE_B rise at 0.01 ns, 5.18 fF: 116.6 ps against 134.3 ps |
| tt_025C_1v10 | 96 (48) | 29 | 0.2 to 2.9 % | 0.8 to 16.8 % | ebufn_2 TE_B rise at 0.01 ns, 3.25 fF: 303.1 ps against 354.0 ps |
| tt_025C_0v95 | 96 (48) | 30 | 0.1 to 3.4 % | 0.7 to 17.8 % | ebufn_2 TE_B rise at 0.01 ns, 3.25 fF: 949 ps against 1118 ps |
| tt_025C_0v80 | 96 (48) | 25 | 0.1 to 4.1 % | 0.9 to 18.7 % | ebufn_2 TE_B rise at 0.01 ns, 3.25 fF: 6.22 ns against 7.38 ns |
| tt_025C_0v70 | 96 (48) | 27 | 0.1 to 4.0 % | 0.7 to 19.4 % | ebufn_2 TE_B rise at 0.01 ns, 3.25 fF: 27.2 ns against 32.5 ns |
| tt_025C_0v60 | 110 (55) | 33 | 0.1 to 3.3 % | 0.7 to 19.2 % | ebufn_2 TE_B rise at 0.01 ns, 3.25 fF: 136 ns against 162 ns |
| tt_025C_0v50 | 98 (49) | 26 | 0.1 to 2.2 % | 0.6 to 17.0 % | einvn_4 TE_B rise at 0.01 ns, 5.18 fF: 795 ns against 930 ns |
| tt_025C_0v45 | 96 (48) | 25 | 0.1 to 1.7 % | 0.5 to 15.1 % | einvn_4 TE_B rise at 0.01 ns, 5.18 fF: 2.59 us against 2.98 us |
| tt_025C_0v40 | 80 (40) | 19 | 0.1 to 1.1 % | 0.4 to 184.5 % | einvp_2 TE fall at 952.8 us, 2.94 fF: 8.70 us against 24.7 us |
| tt_025C_0v35 | 54 (27) | 12 | 0.0 to 0.4 % | 0.2 to 9.7 % | einvn_4 TE_B rise at 0.01 ns, 5.18 fF: 34.3 us against 37.6 us |

The table is from `ensub check history` in `make run` at 5129408 on the rc_wires netlists (2026-12-22), run again on the same build after signoff/pending was judged on it; the earlier table was the C-only run at 8959259. Points counts hold the slews, and the ranges and the largest are over the delays. At 0.40 and 0.35 V the left-out enable arcs have no points. At the heavy load the inner node's charge is small beside the load, and the long hold is at most 4.1 percent slower. At the light load it grows to 19.4 percent on the rungs, mostly on the rising enable, and to 184.5 percent at einvp_2's enable fall at the top of its TE axis at 0.40 V, which this run found and did not examine further. The fixed einvp_2 point is 42.17 ps in the table and 54.35 ps after the long hold (+28.9 percent). The fixed einvn_4 point is 93.52 ps in the table and 100.23 ps after the long hold (+7.2 percent). Both stand in signoff/pending. Of the thirteen fixed points on the rungs, eight miss in this run and stand in signoff/pending with its figures, and five (ebufn_8's enable fall at 0.60 V, einvn_4's enable rise slew at 0.60 and 0.35 V, and einvp_2's enable rise and fall at 0.35 V) have no row: the first three are within the bound, and einvp_2's enable arc is left out at 0.35 V. ebufn_8's A to Z fall_transition at 0.35 V, 1.17e6 ns and 212.2 fF, the fixed case of `ensub check arcs`, is within the bound in this run (26 % of it), so its `ensub:offgrid:` row went. At tt_025C_1v80 the einvp cells' slow enable fall is negative, so there the percentage is large while the shift is at most 18.3 ps.

### Disable arcs

One definition is used for every cell. Before the enable edge the cell drives Z, and an ideal source holds Z at the previous level moved 10 percent of the supply toward mid-rail (0.9 VDD after a high, 0.1 VDD after a low). The disable delay runs from the enable pin's 50 percent point to the last instant at which the magnitude of the current into that source, less the current of the reference copy below (the current that the enable edge couples into Z), falls through 10 percent of the on current. The on current is that difference at the start of the enable ramp. cell_rise is 0 to Z and cell_fall is 1 to Z, on the kit's del_1_7_7 template, and timing_sense is the kit's (negative_unate on einvp, positive_unate on ebufn and einvn).

The enable edge couples current into Z through the gate-drain capacitance of the output stack for the whole ramp. A second copy of the cell in the same deck sees the same edge with its Z held at the same level, but the rail of its output stack on Z's previous side (the transistors reached from Z through drains and sources) is also moved to that level, so no channel current flows in it. Its current is subtracted before the crossing is searched. The internal inverters of that copy keep the true supply, so the enable device's gate moves exactly as in the first copy. The waveforms are written by ngspice and the crossing is found in Python (ensub/measure.py). A window that ends with the current still above 10 percent fails the point, and the window is lengthened as for the other benches.

The table load sits in parallel with an ideal source and cannot change the result. The bench therefore runs once per slew at the smallest load and the row is written across the load index. `ensub check disable` runs at off-grid loads, so a load dependence would show there. Refinement probes only the slew intervals. The transitions are scalar zero, as in the kit's template, because Z goes to high impedance and has no transition of its own.

The reference copy was first built as the plan gives it, with Z held exactly at the previous rail. On ebufn_8 the 1 to Z delay then jumped from 13.3 ps to 5.1 ps between input slews of 10.8 and 11.0 ps, because the subtracted current showed a bump after the cutoff that peaked at 10.0 percent of the on current. The bump came from the coupled charge leaving the two copies at different rates (their inner stack nodes sat at different voltages). einvn_4 and ebufn_2 showed the same step, and refinement could not remove it. Moving the whole supply of the second copy to the hold level removed the step but shifted the internal inverter, which moved einvp_2's 1 to Z delay at 1.5 ns from 448 to 717 ps. With only the stack rail moved, all twelve disable tables are smooth and pass refinement. Without any subtraction, the raw current gave steps of up to 40 ps on ebufn_8 (trial runs of 2026-12-19 on the configs/ci.toml netlists).

Below threshold the coupled current is a large share of the on current for the whole ramp. `ensub check disable` measures einvp_2's two disable edges at the smallest load, at 0.1 us (the design review's case) and at the largest slew of the rung's axis, once with the subtraction and once with the held copy's current alone, and writes both (build/checks/disable-subtraction.json, and the Disable subtraction table of reports/ladder.md for every rung). At 0.40 V (`ensub check disable` in the first full run at 0779425 and again in `make run` at 8959259, 2026-12-20, with the same values; the CI scope gives them too):

| edge | input slew | with the subtraction | without it |
|---|---|---|---|
| 0 to Z (cell_rise) | 0.1 us | 218.6 ns | 590.9 ns |
| 1 to Z (cell_fall) | 0.1 us | 5.153 us | 11.64 us |
| 0 to Z (cell_rise) | 952.8 us | -357.7 us | -357.3 us |
| 1 to Z (cell_fall) | 952.8 us | 239.8 us | 242.0 us |

At 0.1 us the held copy's current alone stays above 10 percent of the on current after the ramp has ended, and the delay comes out 2.3 to 2.7 times longer. At the slowest slew the channel current falls during the ramp and the coupled share is small beside it. Both disable arcs of einvp_2 are left out at 0.40 V for their crossing probes (Grids on a rung), so none of these points is in a written table there; at 1.28 V, where the arcs are written, the subtracted value at the largest slew equals the table's.

### Load convention

The load index (total_output_net_capacitance) is the whole net capacitance, which includes the driver's own Z capacitance C_Z. OpenSTA adds the Z pin capacitance to the net, so with `set_load 0` on einvp_2 it looks the kit's table up at 0.00244 pF, the kit's C_Z. The bench therefore places an external capacitor of index_2 minus our C_Z, the same value that the Z pin carries. An index point that would leave less than 0.1 fF outside the cell is replaced by one point at C_Z + 0.5 fF, and the others below it are dropped.

`signoff` places the whole index_2 on Z in its arcs runs, one C_Z above our tables. Those items stand as 'tool:' rows, and `ensub check arcs` reads each one from report.json and compares our table, interpolated as OpenSTA does at the item's slew and at its load plus C_Z, with the item's ngspice values. The bound is 5 percent or 2 ps, whichever is larger. The same check runs our bench directly at fixed off-grid points of every delay and slew table: the middle of the last interval and of the third interval on each axis.

On the rungs two items differ from our tables for another reason. signoff's enable bench pulls Z to the other rail, releases it, and starts the enable ramp later, so on a slow ramp Z floats for a long time before the edge. On einvp_2's enable fall at 0.80 V (129.5 ns slew) Z drooped from 0.80 to 0.78 V before the ramp, and on einvp_8's at 0.70 V (1026 ns slew) from 0.70 to 0.67 V, while our bench holds Z at the rail until the ramp starts. signoff's own decks of these items, rerun with our options and a ten times finer step, gave output slews of 13.99 and 119.9 ns, where our bench at the same points gave 13.29 and 111.6 ns and our tables 13.25 and 110.9 ns. Each such item stands in signoff/pending under its exact name with a 'tool:' reason, and `ensub check arcs` judges a so-named item against a direct run of our bench at the item's slew and at its load plus C_Z instead of signoff's value.

The convention was measured both ways on a two-stage path, einvp_2 driving ebufn_2's A, with a 100 ps input slew and 2 fF or 10 fF on the output (`ensub twostage`). OpenSTA's arrivals were compared with ngspice on the chain of the two extracted netlists. The C-only netlists were measured on 2026-12-19, and the `rc_wires` netlists at cb67474 on 2026-12-20 (reports/two-stage.md).

| library | worst error at the output, C-only | first stage, C-only | output, rc_wires | first stage, rc_wires |
|---|---|---|---|---|
| index minus C_Z on Z (ours) | -1.9 % | +4.2 % | -2.5 % | +1.8 % |
| whole index on Z (signoff's arcs runs) | +19.2 % | +29.0 % | +19.7 % | +25.2 % |

### Z capacitance

The Z capacitance written on the pin is the capacitance of the Z node with the driver off. Z is stepped by 5 percent of VDD at each rail and the charge is integrated over the step and back. At each rail the smaller driver-off state is taken, which is the state whose series device at that rail is off, and the larger of the two rails is written. This is the "rail" definition of `[simulation] z_capacitance`, and the same value sets the load index offset of every table.

`ensub check outcap` compares the written value with an AC analysis at 1 MHz in the same states and rails. Its bound is 20 percent. The AC analysis runs at the rails rather than at VDD/2, because at 0.9 V an inner stack node is partly joined to Z in both driver-off states (5.3 fF and 4.9 fF on einvp_2 in a trial AC run), so VDD/2 measures the full-swing quantity rather than the written one. The check refuses a library written with another definition.

### Bus loading

In each driver-off state one of the two devices next to Z is on, since A drives one device of each stack. The inner stack node behind that device follows Z over part of the swing, and a disabled driver on a bus then loads it with more than its rail capacitance. On einvp_2 the A devices sit next to Z and the enable devices next to the rails. With A at 1 the nfet node a_204_47# follows a rising Z up to about VDD less a threshold, and with A at 0 the pfet node a_215_309# follows a falling Z down to about a threshold.

The full-swing bench ramps Z of the disabled cell from 0 to VDD in 100 ps, settles for 2 ns, and ramps back. The charge is integrated over each ramp with its settling ("full swing"), and over the first half of each ramp, up to the moment Z passes VDD/2 ("rail to 50 %"). Each charge is divided by its voltage step. The results keep all four values per state (`bus_load_pf` in build/results/CORNER/CELL.json). The table below is from the rail build of the definition study below (`ensub --config configs/ci.toml --workers 3 characterise`, 2026-12-19, with the benches of commit 66d2682), in fF. The .ci/run of bb8be70 on a fresh clone gave the same values.

| cell | disabled state | rise, full swing | fall, full swing | rise, rail to 50 % | fall, rail to 50 % |
|---|---|---|---|---|---|
| ebufn_2 | A = 0, TE_B = 1 | 4.38 | 4.37 | 5.16 | 2.17 |
| ebufn_2 | A = 1, TE_B = 1 | 5.36 | 4.80 | 2.20 | 5.71 |
| ebufn_8 | A = 0, TE_B = 1 | 16.16 | 16.15 | 18.60 | 7.96 |
| ebufn_8 | A = 1, TE_B = 1 | 19.01 | 17.35 | 8.14 | 20.90 |
| einvn_1 | A = 0, TE_B = 1 | 3.22 | 2.99 | 1.74 | 3.48 |
| einvn_1 | A = 1, TE_B = 1 | 2.62 | 2.62 | 3.09 | 1.76 |
| einvn_4 | A = 0, TE_B = 1 | 9.41 | 8.47 | 3.68 | 10.41 |
| einvn_4 | A = 1, TE_B = 1 | 7.67 | 7.66 | 9.73 | 3.71 |
| einvp_2 | A = 0, TE = 0 | 4.95 | 4.42 | 1.86 | 5.36 |
| einvp_2 | A = 1, TE = 0 | 3.97 | 3.97 | 5.04 | 1.88 |
| einvp_8 | A = 0, TE = 0 | 18.52 | 16.82 | 7.64 | 20.70 |
| einvp_8 | A = 1, TE = 0 | 15.19 | 15.16 | 19.23 | 7.71 |

The rail-to-50 % column is the one that sets a 50 % delay. In one state it equals the rail value and in the other it is 2.3 to 2.7 times larger. The state that loads a rising bus is the one that leaves a falling bus light, and the other way round. The full-swing values lie between, because the inner node stops following at about a threshold from the far rail, and because the 2 ns of settling lets a node that was cut off catch up. In ebufn an internal inverter drives the output stack, so its heavy states are the opposite A values of einvn and einvp.

`ensub check busload` compares one value with a hand calculation, which the check evaluates from the netlist. The inner node a_204_47# of einvp_2 adds the difference between the two disabled states at the 0 V rail step, with A at 1 (node joined to Z) and A at 0 (node cut off). From the extracted netlist and the nfet_01v8 parameters of the tt bin (l 0.15 um, w 0.65 um) in continuous/models_fet.spice at zero bias, the node carries:

| part | from | fF |
|---|---|---|
| wiring | Magic's capacitors from the node to every net but Z | 0.500 |
| junctions | AD times cjs (1.35 fF/um2), PD less W times cjsws, W times cjswgs, at the four terminals on the node | 1.418 |
| overlap | W times cgdo (0.245 fF/um) at the same terminals | 0.637 |
| channel | Cox (8.33 fF/um2) times W times L less 2 dlc for the two conducting A devices | 1.409 |
| total | | 3.965 |

The bench gives 4.043 fF (5.872 fF less 1.829 fF), so the calculation is 1.9 percent low. The check's bound is 30 percent, which a factor of 2 either way fails.

### Z capacitance definition

OpenSTA sums the Liberty capacitance of every pin on a net, the driving pin and every other driver included. It uses the rise capacitance of each pin when the driver's output rises and the fall capacitance when it falls. It stores rise_capacitance_range and fall_capacitance_range on any pin, three-state ones too, and uses the upper end in a max analysis and the lower end in a min analysis. Case analysis on a driver's enable changes none of this. This was read in OpenSTA's source (Sdc::pinCaps and Sdc::portCapacitance, LibertyReader::visitRiseCapRange and visitFallCapRange, GraphDelayCalc::findDriverArcDelays; the stored copies of Sdc.cc and LibertyReader.cc are from a release older than 3.1.0) and tried with the local OpenSTA 3.1.0 on a small test library with two three-state drivers on one net, with and without set_case_analysis on the second driver's enable.

A per-edge capacitance cannot carry the bus load, because for each edge one state of A is heavy and the other light. No Liberty attribute lets the capacitance depend on the state of another pin of the cell. A capacitance range on Z could give a bracket instead, with the rail value at the lower end for min analysis and the largest rail-to-50 % charge at the upper end for max analysis. OpenSTA would then also count the upper end on the driving cell's own pin in a max analysis, one C_Z more than the tables' index offset, which is pessimistic. We have not written ranges.

Three definitions were built, each with the tables on its own index offset (configs/zcap_mean.toml and configs/zcap_max.toml, both on configs/ci.toml). Kit median is from `signoff run signoff/kit.toml --only reference -D build=BUILD`. The two-stage path is `ensub twostage --output`, with the largest error of the "total" library at out and at mid. Bus paths are those of `ensub check paths` below, 48 cases when every cell has its A to Z arcs. All runs were made on 2026-12-19 with the benches of commit 66d2682.

| definition | C_Z of einvp_2 and ebufn_2 (fF) | kit median (bound 10 %) | arcs left out of the library | two-stage path, worst at out and at mid | whole paths, 16 cases | bus cases within 10 % | bus errors |
|---|---|---|---|---|---|---|---|
| rail (written) | 1.86, 2.25 | 8.66 % | none | -1.9 %, +4.2 % | 16 of 16, worst -8.4 % | 26 of 48 | -42.4 % to +0.3 % |
| mean of the full-swing charges | 4.33, 4.73 | 12.13 %, einvp_8 not compared | einvp_8 A to Z fall and TE to Z enable fall | -2.3 %, +4.0 % | not timed, einvp_8 has no A to Z fall | 18 of 40, einvp_8 not timed | -11.5 % to +51.2 % |
| largest full-swing charge | 4.95, 5.36 | 16.88 % | einvn_4 A to Z fall, einvp_2 and einvp_8 TE to Z enable fall | -2.4 %, +4.3 % | not timed, einvn_4 has no A to Z fall | 22 of 40, einvn_4 not timed | -5.5 % to +65.1 % |

On einvp_2 with one disabled copy the four bus cases give -0.1, -15.6, -21.5 and -0.2 % under the rail definition, +20.1, -3.4, -5.6 and +14.2 % under the mean, and +25.3, -0.4, -1.5 and +17.8 % under the largest (A at 0 rising and falling, then A at 1 rising and falling).

The mean and largest full-swing charges move the index offset of every table. Each index point then carries 1.1 to 10.6 fF less external load than under the rail definition, the small index points give way to one raised point at C_Z + 0.5 fF, and fewer entries are compared (2440 and 2090, against 3348 under the rail definition), so the kit median rises past its 10 percent bound. Refinement also failed on some arcs, which were left out of those libraries, so the whole paths of synth/tristate_bus.v could not be timed on them. Neither definition brings the bus cases within the bound: a single value is either too small for the heavy state or too large for the light one. We keep the rail definition, which meets the kit median, the two-stage path and the whole paths. The bus cases that miss stand in signoff/pending by name with their errors.

### Input capacitance and leakage

Input pins are ramped from 0 to VDD and back in 100 ps, with 2 ns of settling after each ramp. rise_capacitance and fall_capacitance are the charge over each ramp, each the larger over the states of the other input, and capacitance is their mean. On a rung the ramp and the settling time are stretched by the rung's time scale. The DC current that flows through the pin at each level (the leakage of the off devices, read at the end of each settling time) is taken out of the charge, with the mean of the two levels' currents during the ramp. Without this, einvp_2's Z charge at 0.35 V came out with the wrong sign over the rising step, because 1.9 ms of settling integrates more leakage than the 17.5 mV step moves charge. Leakage is the power delivered by every source in a DC operating point, in each `when` state of the kit, and cell_leakage_power is the mean over the states.

## Simulation window

The window of each point is the edge start, plus the full input ramp, plus 20 times the larger of the estimated delay magnitude and the corner's intrinsic delay, plus three estimated output slews. The estimates come from a drive resistance and an intrinsic delay given for the kit corner in configs/ensub.toml (10 kohm and 50 ps at tt_025C_1v80). The step is the window divided by the point count of the bench kind and class of corner (Simulation, Time step). A measure that does not complete is run again with a window ten times longer, at most twice. A point that still fails fails the run with the cell, arc and point named. No value is ever substituted, and failed runs are not cached.

On a rung both estimates are the kit corner's multiplied by (VDD / 1.8 V) times I(1.8 V) / I(VDD) of the device that is weaker at the rung, from the device bench's on currents. No estimate is typed per rung. The pin benches stretch their 100 ps ramps and 2 ns settling times by the same factor, because the inner nodes settle that much more slowly. ngspice's `stop when` on a settled output was considered, since it would let a long window cost nothing, but the retries already cover an estimate that falls short, and a window that ends at the estimate keeps the step tied to it.

## Grids

At tt_025C_1v80 every table starts on the kit's index_1 and index_2. After a table is built, the midpoints of every interval along its first and last rows and columns are simulated, the centre of every cell that the table's own estimate selects (Probe selection, below), and the midpoint of every interval whose end delays differ in sign. Where bilinear interpolation misses such a probe by more than 2.5 percent or 1 ps, the interval's midpoint joins the index (a missed centre adds the midpoints of its own slew and load interval) and the table is rebuilt. A transition table at the kit corner gains at most 24 points per axis in at most six rounds, and on a rung at most twelve in five (below); the last grid is probed once more; a disable table at the kit corner gains at most six in three rounds. The centres were added after the review of main at 11fdb21: it found ebufn_8's A to Z fall_transition at 0.35 V 7.5 percent high inside its grid, where refinement had probed the edges and the last cell only, and `ensub report centres` on the CI ladder libraries of 68c9aff then found 126 of 7172 centres beyond half the bound and 16 beyond the bound, every one a transition table overstated by 5.0 to 6.0 percent (reports/centres.md). With the centres probed, einvp_8's A to Z and enable fall at tt_025C_1v80 still missed half the bound after six and then twelve points per axis (2.6 to 2.7 percent at 1.3 to 1.5 ns and 16.5 to 31 fF, where its delay crosses zero near 14 fF and bends above it) and were left out, so the kit corner's caps went to 24 points in six rounds, with which it met every probe (2026-12-21). On the CI rungs twelve points in five rounds left no arc out, and 24 in six added points in ranges that the crossing cuts then removed (CI ladder stages at 551af5f and 21f4505). Probes of one slew share a deck, at most eight loads to a deck (eight against four took 0.96 of the CPU a table point and 0.97 of the wall time on einvp_2 and einvp_8 at tt_025C_1v80, four workers each, run side by side on 2026-12-21; the rungs were not measured), and a round simulates only the probe points that no earlier round of the same table simulated, since a probe's value depends on its point alone. An arc whose table still misses a probe is left out of the library, and `ensub liberty` prints the miss with its table and probe values.

### Probe selection

Probing every centre tripled the kit corner's decks, and most centres confirm what the table already shows. A centre is therefore simulated only where the table predicts that bilinear interpolation may miss there (ensub/selection.py). At the centre of a cell, bilinear interpolation errs by about h²/8 times the second derivative along the slew axis plus k²/8 times that along the load axis, h and k the cell's widths. The second derivatives come from the second differences of the table's own points on its uneven index: the three-point difference at an interior point, and at the first and last point that of the three points at that end. A cell's estimate is the largest magnitude of that sum at its four corners, never their mean, because on einvp_2's A to Z rise_transition at tt_025C_1v80 (0.1225 to 0.2823 ns, 3.709 to 5.673 fF, the library of 2e0eb39 without its added points) the corners give +0.78, +3.21, -1.06 and -0.86 ps, whose mean, 0.52 ps, lies under a quarter of the bound, while the centre misses by 2.21 ps (design review K3). A centre is simulated where the estimate of its delay or its slew table exceeds a quarter of the bound (1.25 percent of the smallest corner value, or 0.5 ps, whichever is larger), and always where a second difference along either axis changes sign between the cell's corners. Where an axis has fewer than three points, every centre is simulated. Edge midpoints and crossing probes are simulated as before, and refinement's caps, rounds and half-bound rule are unchanged.

`ensub report probes` characterised each corner twice, with every centre probed and with the selection, and in every round of full probing computed the selection on the same grid (reports/probes.md: the report at 1568173 on 2026-12-21 with eight workers, which took the decks of its first start at f4b0e94 from their record, rendered again at 467c013; a deck that both ways need ran once and is charged to each at its recorded CPU):

| corner | class | cells | centres | selected (for a turn alone) | past half the bound | passed by | decks full / selected | ngspice CPU full / selected (s) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | kit | 6 | 3384 | 2738 (1208) | 230 | 0 | 1215 / 1153 | 3917 / 3533 |
| tt_025C_1v28 | above | 2 | 1180 | 922 (486) | 78 | 0 | 418 / 394 | 729 / 639 |
| tt_025C_0v80 | above | 6 | 7338 | 6294 (4734) | 231 | 0 | 2542 / 2441 | 12767 / 11601 |
| tt_025C_0v50 | below | 2 | 3174 | 2808 (2224) | 106 | 0 | 1016 / 983 | 1744 / 1624 |
| tt_025C_0v40 | below | 2 | 4784 | 4242 (3275) | 173 | 0 | 1493 / 1444 | 2409 / 2248 |
| tt_025C_0v35 | below | 6 | 15982 | 14618 (11663) | 676 | 0 | 4903 / 4773 | 24821 / 23751 |

The selection passed by no centre that full probing found past half the bound, in any class, so `[refinement] selection` of configs/ensub.toml switches it on at the kit corner and on the rungs above and below the threshold. Both ways wrote the same arcs at every corner of the report (the arcs of the 24 result files compared equal). It saves little: 4 percent of the decks and 9 percent of the ngspice CPU of the CI scope (tt_025C_1v80, 1v28, 0v50 and 0v40: 4142 to 3974 decks, 8799 to 8044 s), because the turn rule keeps most centres. A simulated table is nearly straight along its load axis, so its second differences there are small and change sign from cell to cell: below the threshold 72 percent of the centres were selected for a turn alone, 61 percent on the rungs above it and 36 percent at the kit corner. The estimate without the turn rule would have kept 1530 of the kit corner's 3384 centres, but it would have passed by one centre past half the bound: einvn_4's TE_B to Z fall_transition at tt_025C_0v80, 83.80 ns and 30.72 fF, where the table gave 2689.2 ps, the probe 2603.5 ps (+3.3 percent), and the estimate 26.4 ps, under the quarter bound of 29.4 ps (the slew table as measured, before the derate). A turn rule with a floor, or a slew-axis turn alone, is not studied here.

### Crossing survey

Before the grid rule was fixed, `ensub survey` simulated einvp_2 and einvn_1 at 0.50, 0.40 and 0.35 V on the kit's slew axis from 0.01 ns, extended at the kit's ratio until the largest A to Z output slew at the largest load was covered, at the smallest and largest index load (`ensub --config configs/ensub.toml survey`, 2026-12-20, 584 decks). The slew axes reached 77.8 us, 0.95 ms and 2.2 ms. Every sign change it found:

| rung | cell | arc | load (fF) | delays around the change | zero near |
|---|---|---|---|---|---|
| 0.50 V | einvp_2 | TE to Z disable, 0 to Z | 2.94 | +8.48 ns at 42.3 ns, -19.1 ns at 97.6 ns | 59 ns |
| 0.50 V | einvn_1 | TE_B to Z disable, 1 to Z | 2.49 | +118 ns at 225 ns, -43.2 ns at 519 ns | 440 ns |
| 0.40 V | einvp_2 | TE to Z disable, 0 to Z | 2.94 | +119 ns at 519 ns, -168 ns at 1.20 us | 0.80 us |
| 0.40 V | einvn_1 | TE_B to Z disable, 1 to Z | 2.49 | +1.41 us at 2.76 us, -335 ns at 6.35 us | 5.7 us |
| 0.40 V | einvp_2 | A to Z fall | 2.94 | +33.1 us at 413 us, -12.1 us at 953 us | 808 us |
| 0.35 V | einvp_2 | TE to Z disable, 0 to Z | 2.94 | +133 ns at 2.76 us, -1.03 us at 6.35 us | 3.2 us |
| 0.35 V | einvn_1 | TE_B to Z disable, 1 to Z | 2.49 | +3.70 us at 14.6 us, -4.00 us at 33.8 us | 24 us |
| 0.35 V | einvp_2 | A to Z fall | 2.94 | +39.8 us at 953 us, -116 us at 2.20 ms | 1.27 ms |
| 0.35 V | einvp_2 | TE to Z enable fall | 2.94 | +106 us at 953 us, -124 us at 2.20 ms | 1.52 ms |

No delay changed sign at the largest load, and no A to Z or enable delay changed sign at 0.50 V, which agrees with the earlier trial of einvp_2's A to Z fall. The disable crossings come where the plan expected them in kind but not in place. The einvp_2 0 to Z crossing at 0.40 V lies near 0.8 us, not near 0.8 ns, because the enable device's current decays on the rung's own time scale, orders of magnitude slower than at 1.8 V. The A to Z and enable crossings at the light load lie near the end of each axis, where the input ramp is slower than the output. These findings fixed the rule below: a data or enable crossing ends the pin's axis only where its probe misses, and a disable crossing never cuts the axis.

### Grids on a rung

On a ladder rung the load index stays the kit's, and the slew index of each input pin grows.

- The A to Z tables of each cell are first simulated on the kit's seven slews. Every input pin's axis then gains points above 1.5 ns at the kit's ratio (2.3) until it reaches the largest output slew of those tables at the largest load. The new A to Z rows are simulated and the reach is taken again, at most four times, because a slower input gives a slower output.
- Refinement then runs as at the kit corner, with up to twelve added points per axis in up to five rounds. A rung's slew axis has about 25 points against the kit's seven, and below threshold the data and enable delays bend down towards zero at the slowest slews, where the input moves slower than the output. With the kit's six points and three rounds, einvp_2's enable fall at 0.40 V still missed its probes at 548 us and 818 us by 5.4 and 7.7 percent (table 53.9 and 25.3 us, ngspice 56.8 and 27.3 us), and its A to Z fall at 0.35 V missed by 3 percent; with twelve and five, every data and enable table of einvp_2 and einvn_1 at 0.40 and 0.35 V passed (trial of 2026-12-20 on configs/ci_ladder.toml's cells, 393 more decks).
- A refinement miss above a cut lies in the range that the cut removes and is dropped with it.
- Every interval along either axis in which a delay changes sign gets a probe at the interpolated zero, where only the 2 ps floor applies. Where a data or enable arc misses there, every table of that pin ends at the lower end of the interval, and the cut stands in signoff/pending as `ensub:cut:CORNER/CELL/PIN` with the probe's figure. A disable arc that misses at its crossing is left out at that rung and listed under `ensub:absent:`, without cutting the axis, because its delay turns negative by nature at slow slews.
- max_transition of each input pin is its largest slew written. max_capacitance of Z is the kit's value, or the largest index load up to which every output slew of the cell stays within the rung's smallest input max_transition where that is less.

## Own checks

| check | compares | bound |
|---|---|---|
| `ensub check arcs` | signoff's failing arcs items at load plus C_Z, direct runs at the middle of the last and of the third interval of each axis, and fixed data cases of the rungs | 5 % or 2 ps, worst point; a fixed case's miss listed in signoff/pending |
| `ensub check disable` | direct disable runs at the same off-grid slews and loads against the table interpolated as OpenSTA does | 5 % or 2 ps, worst point |
| `ensub check disable`, release bench | einvp_2 at its second slowest slew and smallest load, both edges, at tt_025C_1v80 only | table between half the release delay and the release delay |
| `ensub check options` | the first point of every arc edge, disable arcs included, once with gmin, abstol and chgtol ten times smaller and once with the step ten times smaller, and the largest slew of every arc edge at its first load with the step ten times smaller | 5 % or 2 ps |
| `ensub check outcap` | Z capacitance against AC analysis at the rails | 20 % |
| `ensub check history` | every enable arc with Z held from the DC operating point, at the four corners of its table, and fixed off-grid points at the kit corner and on the rungs; delay and slew | a delay 5 % or 2 ps slower, a slew 5 % or 2 ps either way; a miss listed in signoff/pending |
| `ensub check busload` | einvp_2's inner node a_204_47# estimated from the extracted netlist and the model's capacitance parameters, against the difference of the two disabled states at the 0 V rail step | 30 % |
| `ensub check mapping` | Yosys maps synth/tristate_bus.v, or synth/tristate_bus_inverting.v on a library of einvp_2 and einvn_1 alone, onto every written library | no warning, no unmapped instance, every cell of the library used |
| `ensub check paths` | eight cases of four whole paths in OpenSTA against ngspice on the mapped design, at two settings, on every written library; SDF round trip; the data path against the sum of its arcs; 8 bus cases of every cell; six bus stages at tt_025C_1v80 | 10 % per path and bus case, a bus miss listed in signoff/pending; 0.5 ps after read_sdf, a move listed in signoff/pending, and a move of one 32-bit float spacing where that exceeds 0.5 ps listed under the corner's resolution row; 1 % for the sum |
| `ensub check resistance` | ebufn_8's pull-up nodal resistances against ngspice DC runs of their nets, and the slew increase at A rise, 0.05313 ns and 0.3906 pF, of a C-only extraction with the three as lumped resistors against the configured netlist's | 0.5 % for each resistance, 25 % for the increase |
| `ensub check coverage` | every cell, arc, table and corner of the configuration in the written libraries, and signoff's reference check | nothing absent without a row that gives its figure, nothing absent at tt_025C_1v80, reference check "pass" |

The release bench is the second simulation of the disable delay. Z is driven against a resistor divider between the rails with no ideal source. Its Thevenin resistance is the hold distance (0.1 VDD) over the on current, and its Thevenin voltage lies past the hold level so that it draws 10 percent of the on current there. Z crosses the hold level toward mid-rail once the cell's current there has fallen to 10 percent of the on current, which is the table's definition, but only after Z has charged its own node and the inner stack node through that resistance. The release delay is therefore later than the table, and the check requires the table to lie between half the release delay and the release delay. This fails a factor of 2 either way, and the check refuses a point where the two edges' release delays lie within that band of each other, so a swapped rise and fall fails too. In the run of the Figures section the table gave 50.8 and 284.4 ps on einvp_2 at 0.65 ns and the release bench 68.7 and 374.8 ps. The release bench is not run on the ladder rungs. There einvp_2's 0 to Z delay is a few picoseconds or negative at every kit slew (6.6 ps at 0.01 ns and 1.28 V), while Z needs tens of picoseconds to reach the hold level through the divider (47 ps at 1.28 V, 475 ps at 0.80 V, configs/ci_ladder.toml trial of 2026-12-20), so no point of the rung tables lies inside the band. The off-grid direct runs of the disable tables run on every rung. A release through a single resistor to the far rail could not be made tight: with the resistor drawing the whole on current, Z departed 109 ps before the enable's 50 percent point on the gradual 0 to Z cutoff, and with 10 percent it departed 101 to 525 ps late.

`ensub check coverage` accepts a row for an absent part under the keys `ensub:absent:CORNER`, `ensub:absent:CELL/CORNER`, `ensub:absent:CELL/CORNER/RELATED-PIN/TIMING_TYPE`, or signoff's own `NAME:liberty:CELL/CORNER/present` and `NAME:liberty:CORNER/present`. The reason must give a figure with its unit or say that the part failed.

## Mapping and timed paths

### The design

synth/tristate_bus.v is a bus of eight drivers written as Verilog gate primitives. bus_a is shared by two non-inverting drivers with active-low enables (bufif0, ebufn), m is an inverting stage with an active-low enable between the buses (einvn), bus_b is shared by two inverting drivers with active-high enables (notif1, einvp), and a chain from bus_b through wide to the output y holds the large drivers. A driver takes the largest cell of its kind when the net it drives carries `(* ensub_drive = "largest" *)` (wide, q, y), and the smallest otherwise, so each of the six cells appears: two ebufn_2, two einvp_2, one each of ebufn_8, einvp_8, einvn_1 and einvn_4.

Two readings of Yosys 0.69 shaped the text. An assign of `1'bz` makes Yosys warn that its tri-state support is limited, and the mapping fails on any warning, while the gate primitives give the same cells with no warning. Yosys reads notif0 as notif1 (enable active high), where Icarus Verilog reads it as the standard says (a trial with both on one notif0), so the einvn stages are written as notif1 with the enable inverted, and a test keeps notif0 out of synth/.

A library that holds only einvp_2 and einvn_1, as every rung of the CI ladder does, cannot map that bus, so synth/tristate_bus_inverting.v is mapped onto it instead. Two einvp_2 drivers share bus_b, an einvn_1 stage drives m from bus_b, and a third einvp_2 drives q from m. ensub.synth picks the design whose cells are exactly the library's and fails, naming the cells, on any other set. The path check times three paths on it, each to both edges at q: data (d0, data arcs only), enable (te0 rising, through the three_state_enable arc of einvp_2) and stage (en_n falling, through that of einvn_1). Before a corner is timed, every case is checked against the mapped netlist: every input must be held or be the start port, and every driven net must have exactly one driver on.

### Mapping

ABC cannot map onto a library of three-state cells alone, so synth/map.tcl goes through tribuf and techmap. After proc, tribuf and simplemap the design holds $_TBUF_ and $_NOT_ cells. `extract` finds the three kinds in them, each written in synth/kinds.v with the same primitives: einvn first (an inverter on A and on the enable), then ebufn and einvp, each of which is part of the einvn pattern. opt_clean is used instead of opt, whose opt_merge would share one inverter between two drivers, which no pattern then takes. setparam marks the drivers of the nets with the drive attribute, and techmap (synth/cells_map.v) puts the library's own cell names on them. The script ends with `hierarchy -check`, `check -assert -mapped`, `stat -liberty` on the written library, and write_verilog.

The cells are read as blackbox modules that ensub.synth writes from the written library. A three-state output is written inout, because Yosys's check counts every output port as a driver and reports each shared bus as conflicting drivers; a pin without three_state stays an output, so a bus driver that lost its three_state attribute fails check -assert (a test). `ensub check mapping` fails on a Yosys error or warning, an instance whose type is not a library cell, a library cell that the mapped design does not use, a cell that the design needs and the library lacks (hierarchy -check), and a stat section that disagrees with the netlist or has no area.

### Paths

sta/paths.tcl reads the library and the mapped netlist, sets the input transition on every input and a load on each output, and reports each case with set_case_analysis on its held inputs. A case names the start port and edge and the end port and edge; OpenSTA must find exactly one path for it. The four paths and their held inputs are in ensub/paths.py:

| path | through | cases |
|---|---|---|
| data | d0, ebufn_2 A to Z, einvn_1, einvp_2, einvn_4, q | d0 rise and fall |
| enable | oe0_n falling, ebufn_2's three_state_enable arc, then as data | bus_a rising and falling (d0 held at 1 or 0) |
| largest | d2, einvp_2, einvp_8, ebufn_8, y | d2 rise and fall |
| smallest | d1, ebufn_2, einvn_1, m | d1 rise and fall |

Each case runs at two settings: 100 ps input slew with 5, 10 and 20 fF on m, q and y, and 500 ps with 20, 50 and 100 fF. In every case each net has exactly one driver on; the other driver of a shared bus is disabled with its A held at 0.

ngspice simulates the whole mapped design for each case and setting: every instance from its Magic netlist, the held inputs as sources, the start port ramped with the kit's driver waveform at the setting's slew, and the same loads on the outputs. An enable case first drives bus_a to its final level, disables the driver, holds bus_a at the other level through the 100 ohm hold conductance of the enable bench for 30 intrinsic delays, and releases it at the enable edge, as the characterisation bench does. The arrival runs from 50 % of the start port to 50 % of the end port on the case's end edge; arrivals at each net of the path are kept in build/checks/paths.json. Every case must agree within 10 %, STA minus ngspice over ngspice.

OpenSTA keeps the largest slew over all arcs into a driver pin. On a shared bus the three-state enable arcs of both drivers stay in that maximum under set_case_analysis on their enable pins: at 500 ps input slew the slew at bus_a is 130 ps, the enable arc's, where the data arc of d0 gives 88 ps, and the data path's next arc is 15 ps slower for it (trial with report_dcalc and report_checks on the mapped design). This is in the STA arrivals that the check compares.

Each case also disables the A to Z arc of every driver that its held enable turns off (`set_disable_timing -from A -to Z`, the arcs found from each cell's three_state condition by `disabled_arcs` in ensub/paths.py). OpenSTA cannot tell that such a driver is off, and before this its data arc put its own slew into the maximum at the bus. On the largest path at 0.35 V and the heavy setting the slew at einvp_8's A was 181 us, from the disabled einvp_2 whose A is m, against 39 us at the Z of the einvp_2 that drives the bus, and the path came out 22.2 percent slow; with the arc disabled it is 1.9 percent fast (`ensub check paths` on the full run's libraries, 2026-12-20). Disabling the whole instance instead gave the driving einvp_2 zero delay and slew in OpenSTA 3.1.0. The enable arcs of held enables stay in the maximum, as above.

Every whole-path figure in this document and in reports/paths.md, the bus cases and bus stages included, is OpenSTA's max analysis. Every enable of the case is held by set_case_analysis, except the enable edge that a case starts from, and the A to Z arcs of the drivers held off are disabled as above. sta/paths.tcl gives find_timing_paths no -path_delay, and max is OpenSTA's default. Min analysis is not judged.

The three_state_disable arcs carry the kit's scalar zero rise_transition and fall_transition (Disable arcs), and OpenSTA's min analysis takes that zero as the slew at Z. The stage after a three-state driver is then looked up at zero input slew, and min arrivals through these cells come out early, as they do with the kit's library. Holding the enable with set_case_analysis does not change this. Disabling the enable arcs as well removes it, but only while every driver keeps an arc. Once a driver held off has every arc disabled, OpenSTA 3.1.0 gives zero slew to loads of its net, in max analysis as well as in min.

We ran a trial with OpenSTA 3.1.0 on synth/tristate_bus.v mapped onto the configs/ci.toml library of tt_025C_1v80 (built at e7f6130, 2026-12-23) and, with the same netlist, onto the kit's library. It timed the data case d0 rising to q falling at the light setting with the case's held inputs. The two drivers held off are the ebufn_2 on bus_a, whose A is d1, and the einvp_2 on bus_b, whose A is d2, and both of these inputs are held at 0. `ensub check paths` on the same build gave 721.9 ps from ngspice. In the table, an enable arc is the TE_B to Z or TE to Z arc.

| arcs disabled | our library, max | our library, min | kit, max | kit, min | zero slew |
|---|---|---|---|---|---|
| none | 676.2 ps (-6.3 %) | 550.0 ps (-23.8 %) | 621.5 ps | 512.3 ps | in min analysis, at the A of einvn_1, einvp_2 and einvn_4 on the path |
| A to Z of the drivers held off (the setup of the checks) | 676.2 ps (-6.3 %) | 550.0 ps (-23.8 %) | 621.5 ps | 512.3 ps | as above |
| the enable arcs of every instance | 675.3 ps (-6.5 %) | 675.3 ps (-6.5 %) | 621.2 ps | 621.2 ps | none |
| both | 486.8 ps (-32.6 %) | 428.2 ps (-40.7 %) | 420.7 ps | 371.4 ps | at the Z of the driving ebufn_2 and the A of einvn_1 on bus_a in both analyses, and at the A of einvn_4 and einvp_8 on bus_b in min analysis |

For a min analysis, a static enable is therefore held with set_case_analysis and the enable arcs of every instance are disabled with set_disable_timing, while a driver that is held off keeps its A to Z arc. In the trial, the A of each driver held off is held as well, so its kept arc carries no transition. Where the A of such a driver switches, the kept arc puts its own slew onto the bus, as the paragraph on the A to Z arc describes for max analysis. No setup for that case was tried.

### Bus paths

Each cell of the configuration also drives a bus by itself. ensub.bus writes a netlist in which u0 drives z from the port a with its enable on, and one or three copies of the same cell sit on z with their enables off and their A on a_off. Each netlist has four cases: z rising and falling, with a_off held at 0 or at 1. The input slew on a is 50 ps and z carries 5 fF, as in the probe of the design review. OpenSTA times a to z with set_case_analysis on en, en_off and a_off, and ngspice runs the extracted netlist of every driver on z with the same held inputs. The disabled drivers start from the DC operating point, so their inner nodes sit where leakage leaves them on a bus held for a long time. The bound is 10 percent per case, as for the other paths. The kit's Liberty times the same netlists for comparison.

A bus case that misses must stand in signoff/pending under `ensub:bus:CORNER/CELL/Noff/Astate/edge`, with its figure. The check fails on a miss without a row, on a row whose case passes, and on a row that names no case it ran.

In `ensub check paths` on the rail library of the definition study (configs/ci.toml, 2026-12-19; the .ci/run of bb8be70 gave the same arrivals), 26 of the 48 cases are within 10 percent. Every miss is STA fast, in the state whose inner node follows z: z falling with A at 0 and rising with A at 1 on the inverting cells, and z rising with A at 0 and falling with A at 1 on ebufn. With one disabled copy 10 of 24 cases miss, from -11.7 percent (einvn_1) to -26.0 percent (einvp_8, z rising), and einvp_2 gives -15.6 and -21.5 percent, the probe's figures. The only heavy cases within the bound with one copy are ebufn falling with A at 1 (-7.1 percent on ebufn_2, -7.9 percent on ebufn_8). With three copies every heavy case misses, by -16.3 to -42.4 percent. In the light states the 50 % delay at z stays within 0.9 percent, but the bus slew does not, and the stage after the bus pays for it (Bus stages below). The kit's Liberty gives -32.6 to +42.5 percent on the same cases. Every case is listed in reports/paths.md.

### Bus stages

A bus case ends at z, so it judges neither the bus slew nor the stage that the bus feeds. The bus stages of ensub/busstage.py follow the bus into a receiver at tt_025C_1v80. The driver under test shares the bus with its own cell, and the bus feeds the A pin of the other sample cell, enabled (ebufn_2 after einvp_2, einvp_2 after ebufn_2), whose output carries 5 fF and a kit inv_1. The bus carries 5 fF of wire. The start pin is driven from an ideal 50 ps edge through 200 ohm and a kit inv_2 and inv_1, and OpenSTA times the path at the 20 to 80 % slew that ngspice measures there, with the same held inputs and the twin's or copies' A to Z arcs disabled. The path runs from 50 % of the start pin to 50 % of the receiver's output, and the bound is 10 percent.

| case | what happens on the bus |
|---|---|
| handover, bus rising and falling, einvp_2 and ebufn_2 | a twin drives the bus to the other level, its enable is released at 1 ns over 50 ps, and at 1.5 ns the driver under test, disabled since the start, is enabled (three_state_enable arc) |
| light, einvp_2, one and three copies | the driver drives a falling bus from A beside disabled copies whose A is 1 |

In a handover the twin that has just let go still holds A at the level that it drove, which is the state whose inner stack node follows the bus on the next edge. The three_state_enable arc of the driver that takes over is therefore always loaded in the heavy state. In the light state the copies' inner nodes join the falling bus below mid-rail, so the 50 % delay onto the bus stays close to the table while the lower half of the swing is slow.

Handover paths and paths through a light-state bus miss the bound at tt_025C_1v80 (`ensub check paths` on the configs/ci.toml libraries built at 5b9bf57, 2026-12-23):

| case | stage onto the bus, ngspice / STA (ps) | bus slew, ngspice / STA (ps) | path, ngspice / STA (ps) | error |
|---|---|---|---|---|
| einvp_2 handover, rise, then ebufn_2 | 207.8 / 163.2 | 151.7 / 130.4 | 396.4 / 346.5 | -12.6 % |
| einvp_2 handover, fall, then ebufn_2 | 76.5 / 57.3 | 55.6 / 46.4 | 244.7 / 215.9 | -11.7 % |
| ebufn_2 handover, rise, then einvp_2 | 196.7 / 156.5 | 200.0 / 172.6 | 278.8 / 238.1 | -14.6 % |
| ebufn_2 handover, fall, then einvp_2 | 151.0 / 129.2 | 71.7 / 69.6 | 270.2 / 243.4 | -9.9 % |
| einvp_2 light, one copy, fall, then ebufn_2 | 63.4 / 58.4 | 62.9 / 46.5 | 242.0 / 217.1 | -10.3 % |
| einvp_2 light, three copies, fall, then ebufn_2 | 76.1 / 69.9 | 102.3 / 61.4 | 285.8 / 235.3 | -17.7 % |

Five of the six miss, by -10.3 to -17.7 percent, and stand in signoff/pending under `ensub:bus:CORNER/CASE/EDGE/RECEIVER` with the figures of the attempts to mend them. No single net capacitance carries both states, because the state that is light for one edge is heavy for the other and OpenSTA takes no edge on a net load (`set_load -rise` on a net is refused with a warning). The kit's own library gives -8.0 to -18.4 percent on the same paths in the same run. tests/test_busstage.py runs the rising einvp_2 handover again at ten times the points and requires the path within 0.5 percent.

### Sum of arcs and SDF

The data path's arrival is compared with the sum of its arcs, each looked up in the written library's tables by ensub.interp at the slew and net capacitance that OpenSTA reports at the arc's pins. The edge is carried from arc to arc by each arc's timing_sense, and an edge that OpenSTA reports differently fails. The bound is 1 %. The rise and fall tables of the first arc, ebufn_2 A to Z at 100 ps and 7.1 fF, differ by 23 ps, 3.6 % of the light data path's arrival, so a swapped edge misses the bound, and an edge that OpenSTA reports against the arc's sense fails by itself.

OpenSTA writes an SDF of the mapped design and a second OpenSTA reads it back with read_sdf; the check fails on any warning or error, on an arrival that moves by more than 0.5 ps, and on an unannotated arc other than a three-state one. An arrival that moves further stands in signoff/pending under `ensub:sdf-arrival:CORNER/SETTING/CASE` with its figure, and a row whose arrival stays within the bound fails. OpenSTA holds delays and arrivals as 32-bit floats in ns, whose spacing passes 0.5 ps from 8192 ns up and is 7.8 ps at 75 us. write_sdf prints a delay that differs from the float that OpenSTA holds by up to about half a spacing, and read_sdf rounds the printed value to a float again, so an arrival can come back one spacing away. In the SDF of tt_025C_0v40 on the `rc_wires` netlists einvp_2's A to Z rise is printed as 37250.41202 ns; read back it is the float 37250.41015625, where the arrival before the round trip had added 37250.4140625, and the arrival at q came back from 75498.7109375 to 75498.703125 ns, one spacing (7.81 ps). Which arrivals move depends on the last bits of the library's values, so a list of them holds on one machine only. Where one spacing exceeds the bound, the bound cannot be resolved: the check takes the arrival as OpenSTA's float (it prints six decimals, enough to recover it), a move of up to one spacing is 'below resolution' and must stand in the corner's row `ensub:sdf-arrival:CORNER/resolution` with its figure, and a larger move is a miss as above. The corner row is required wherever an arrival of the corner lies above 8192 ns, and fails where none does. On configs/ci_ladder.toml that is 9 of 12 arrivals at tt_025C_0v50 and all 12 at tt_025C_0v40, where three moved by one spacing (3.91 and 7.81 ps; `ensub check paths` on the libraries of 68c9aff, 2026-12-20 and 2026-12-21). OpenSTA 3.1.0 writes each three_state_enable and three_state_disable arc as an IOPATH with two values, and its read_sdf does not annotate those arcs from it; a trial with the same IOPATHs rewritten with six values annotated all 24 cell arcs. The 16 unannotated three-state arcs stand in signoff/pending as `ensub:sdf:three_state`.

## Planted faults

Each fault is a patch under tests/faults/ that `signoff` applies to a copy of the project, with a [[fault]] entry in signoff/kit.toml. Each rebuilds only the patched cell at tt_025C_1v80.

| fault | planted in | caught by |
|---|---|---|
| enable rise and fall swapped on einvn_4 | Liberty writer | `ensub check arcs`, direct runs on the TE_B to Z enable arc |
| output capacitance with the driver on for ebufn_8 | capacitance bench | the capacitance bench itself: the charge over the step holds the driver's current and has the wrong sign in one state, so characterisation stops |
| enable sense inverted on einvp_2 | arc builder | signoff's liberty senses item of einvp_2 |
| output pull-down length doubled in einvn_1 | deck writer's copy of the netlist | `ensub check arcs --report` on signoff's own arcs run of the copy, A to Z fall of einvn_1 |

Only the sense fault is caught by a signoff item. The delay and slew items of einvn_4 and einvn_1 stand under 'tool:' rows, so our own checks catch those two faults. The deck writer's fault leaves our direct runs consistent with the faulted tables, so only signoff's ngspice values reveal it, and its command runs `signoff run signoff/kit.toml --only arcs` in the faulted copy before the stand-in reads the report. The driver-on capacitance of ebufn_8 is several picofarads (5.6 pF and -0.12 pF over the two ramps in one driver-on state at the 0 V rail, and -11.2 pF and 11.3 pF in the other, in a trial), so it never reaches a library and `ensub check outcap` has nothing to compare. The fault is caught one step earlier, by the sign check of the capacitance bench.

## Figures

From the cold `make check WORKERS=2` run of reports/ci-budget.md (fresh clone at commit 0321d8c, 2026-12-20, configs/ci.toml, all six cells on the `rc_wires` netlists). Its stand-in stage failed on signoff's items at a table bend, which 4e151db reads; the stand-in figure below is from `ensub check arcs` on the same items of the `rc_wires` candidate run (reports/netlists.md), whose libraries are the same.

| figure | value |
|---|---|
| kit median, extracted, six cells (signoff's reference check, data and enable entries) | 6.26 % over 3380 entries, einvn_1 furthest at 11.8 % (data median 12.34 %) |
| stand-in on signoff's 87 failing arcs items, at load plus C_Z | worst 46 % of the bound |
| direct runs at 192 off-grid points of the delay and slew tables | worst 72 % of the bound (einvp_8 A to Z rise_transition at 1.075 ns, 277.5 fF: 913.7 ps against 882.0 ps) |
| disable tables against 52 direct off-grid runs | worst 48 % of the bound (einvn_1 TE_B to Z fall at 0.0878 ns, 6.362 fF: 14.87 ps against 13.90 ps) |
| release bench, einvp_2 at 0.6507 ns and 2.94 fF | table 50.8 ps and 284.4 ps against 68.7 ps and 374.8 ps, both inside the band |
| Z capacitance against AC | worst 8 % of the bound |
| one point per arc edge, disable arcs included, with gmin, abstol and chgtol ten times smaller, and with a ten times smaller step | worst 4 % of the bound |
| ebufn_8 pull-up resistance, lumped against extracted (`ensub check resistance`) | slew increase 99.4 ps against 103.1 ps at 0.05313 ns and 0.3906 pF |

The C-only netlists gave a kit median of 8.66 % over 3348 entries (einvp_8 furthest at 16.1 %), a stand-in worst of 53 % and direct runs worst of 74 % of the bound, in the cold run at 3e43808 (2026-12-19).

reports/kit-corner.md gives the median and worst error of every arc against the kit's tables from the same run. Disable arcs have a median of 25.6 % there (27.1 % with the C-only netlists), because the kit's own disable measure is not ours.

From the cold `make check WORKERS=2` run at commit f025fe0 (reports/ci-budget.md), with the kit-library column of reports/paths.md from `ensub check paths` at 5061011 on that run's libraries:

| figure | value |
|---|---|
| mapping of synth/tristate_bus.v | 8 instances, each of the six cells, 108.854 um2 by stat -liberty, no Yosys warning |
| whole timed paths, 16 cases (four paths, both edges, two settings) | worst -8.4 % (smallest, d1 rise to m fall, 100 ps and 5 fF: 254.3 ps against 277.7 ps); every case within 10 % |
| the same paths in OpenSTA with the kit's own Liberty, no bound | -9.5 % to +20.0 % against the same ngspice runs |
| data path against the sum of its arcs from the library | within 0.010 % |
| SDF round trip | arrivals unchanged to 0.5 ps; 8 of 24 cell arcs annotated, the 16 three-state arcs not (pending row) |

Per stage, against the ngspice arrival at each net of the path (build/checks/paths.json of that run), OpenSTA's stage delays run from -15 % (bus_a rising from the enable of ebufn_2 with the other ebufn_2 disabled, its A at 0, light setting: 120.3 ps against 142.0 ps) to +16 % (bus_b falling from einvp_2 with the other einvp_2 disabled, its A at 1, and einvp_8's A on the bus, light setting: 128.5 ps against 111.3 ps). Along each path they partly cancel, leaving at most -8.4 %. Both extremes are stages into a shared bus with a disabled driver, the loading that the bus paths above measure. These per-stage figures are from before the A to Z arcs of disabled drivers were disabled in OpenSTA (Paths above), and were not taken again.

### Ladder

From the full run on the rc_wires netlists: a cold `make run WORKERS=8 REPORTS=reports` on a fresh clone at 5129408 (2026-12-22, eight workers on this machine's 8 cores) took 3 h 8 min. `ensub run` extracted the six cells, ran the device bench, characterised them at tt_025C_1v80 and at the ten rungs from 1.28 to 0.35 V (29 168 decks and 82 704 s of ngspice CPU in 174 minutes; 250 more from the cache), wrote eleven libraries and ran the own checks in 184 minutes; the sign-off stages, stand-ins, coverage, the ladder report and the study took 3.4 minutes more (reports/ci-budget.md). reports/ladder.md, reports/paths.md and reports/study.md are that run's reports; the ladder report and the paths report were written again on the same build after signoff/pending was judged on it. The two C-only full runs of 2026-12-20 (0779425 and 8959259, 14 699 decks each) are the ones this section quoted before.

| figure | value |
|---|---|
| arcs left out | 38, each with a row in signoff/pending: 31 three_state_disable arcs (3 at 0.80 V, 2 at 0.70 V and 0.60 V, all six cells' from 0.50 V down), 30 for their crossing probe and ebufn_8's at 0.80 V after refinement (+5.1 %); 4 three_state_enable arcs (einvp_8 at 0.40 V, ebufn_8, einvp_2 and einvp_8 at 0.35 V) and 3 A to Z arcs (ebufn_8 at 0.70 V, whose fall slew missed a probe at 371.8 ns by +10.6 %, and einvn_4 and einvp_8 at 0.35 V), each after refinement; einvp_8 keeps no timing arc at 0.35 V |
| slew axes cut | 6, each with an `ensub:cut:` row: einvp_2's A at 0.40 V above 0.818 ms; einvn_4's A, einvp_2's A and TE and einvp_8's A and TE at 0.35 V above 0.953, 1.26, 1.57, 0.953 and 1.26 ms |
| crossings (missed) per rung | 6 (0) at 1.28, 1.10 and 0.95 V; 6 (2) at 0.80, 0.70 and 0.60 V; 6 (6) at 0.50 and 0.45 V; 11 (7) at 0.40 V; 61 (30) at 0.35 V |
| stand-in on the 686 failing arcs items of `signoff run signoff/ladder.toml -D scope=full` | 1365 comparisons with signoff/pending as judged on this run (the run's own stand-in stage, before that, made 1355), 40 beyond the bound at 39 items, worst 215 % of it (ebufn_2 TE_B to Z rise delay at 0.60 V: our table at load plus C_Z 215.0 ns against signoff's 240.8 ns); 7 items judged against our own bench under exact 'tool:' rows |
| off-grid direct runs of every delay and slew table, eleven corners | 2002 comparisons, worst 50 % of the bound (+2.5 %, einvp_8 TE to Z rise transition at 0.45 V); worst at 0.35 V 35 % |
| disable tables against direct off-grid runs | 302 comparisons down to 0.60 V, worst 49 % of the bound; from 0.50 V down every disable arc is left out, so there is no table to compare |
| options: gmin, abstol and chgtol ten times smaller, and the step ten times smaller | 1710 comparisons on every corner, worst 53 % of the bound (einvn_1 A to Z fall at 0.35 V); 44 % at 0.40 V |
| enable history | 284 of 1018 points beyond 5 % or 2 ps, listed (30 of 100 at tt_025C_1v80) |
| bus paths | 166 of 504 cases beyond 10 %, listed; the cases of ebufn_8 at 0.70 V and of einvn_4 and einvp_8 at 0.35 V are not timed (below) |

The ladder sign-off has 686 failing arcs items (684 on the C-only run). 640 of them are the load offset of the wildcard 'tool:' rows, where our table at the item's load plus C_Z passes against signoff's value. Of the 30 exact rows that waited for this run at our simulator options, 16 named items that no longer fail, 10 named items that our table at load plus C_Z passes, so they went to the wildcard rows, and 4 stay with this run's figures: einvp_8's TE to Z fall transition at 0.70 V (signoff 17.01 ns, our bench and our table at the item's point 16.12 and 16.13 ns) and three enable rise delays at 0.40 and 0.35 V, where our bench at the item's point agrees with our table and signoff's value is 5.5 to 6.7 % slower. Three items of einvp_2 at 0.40 V that the ladder-ci rows already judge against our bench get exact rows that refer to those. The 39 items that the stand-in misses (40 comparisons) are enable rise delays, our table 5.0 to 10.7 % faster than signoff's value, and enable slews at the other five comparisons, off either way, from 1.28 V down; each has its own row with its figure, and signoff notes that such a row cannot cover an accuracy miss, so those arcs have to be left out of the library. They are the stand-in stage's failure in the full run. Every timing arc of einvp_8 is left out at 0.35 V, and signoff's logic bench, with no delay to size its steps by, stops after 32 ns and finds Z still low; that item has its own row.

Whole paths hold on the CI scope and on the six-cell design except one path and three rungs. On synth/tristate_bus.v the smallest path (d1 through ebufn_2 onto bus_a, then einvn_1 to m) is 10.2 to 12.2 percent fast (light or heavy setting) at all eight rungs where the design was timed, 1.28 to 0.80 V and 0.60 to 0.40 V, against -8.6 percent at 1.80 V. bus_a carries a disabled ebufn_2 whose A is 0, the state in which its inner stack node follows the bus, which one Z pin capacitance cannot carry (the bus cases ensub:bus:CORNER/ebufn_2/1off/A0/rise). At 0.70 V (ebufn_8) and 0.35 V (einvn_4 and einvp_8) the library holds no A to Z arc of a bus cell, so OpenSTA finds no path through it: `ensub check paths` fails there on writing the SDF of the design and on each of those cells' bus cases (`0 paths from a fall to z rise`).

These misses of accuracy gates are outside the CI scope and are not in signoff/pending but for the item rows above, so `make run` ends with exit status 1. They stand in reports/ladder.md, reports/paths.md and the closing note of issue 34.
