# Model study

The study asks whether the supply ratio of "Analytical Delay and Variations Modeling in the Subthreshold Region" (section 3.2.1) can stand in for characterising the three-state cells again at a lower supply. `ensub study` reads the delay tables of every corner of a configuration (build/results) and the study window of the device bench (build/devices/devices.json). It fits each cell, arc and edge on two rungs below threshold, VDD1 = 0.50 V and VDD2 = 0.40 V (`fit` under [study] in configs/ensub.toml), and predicts every other corner from them. Its figures are study results and CI never compares them with a bound.

## Equations as implemented

VT = kT/q at the corners' temperature (25.693 mV at 25 C), and x = (VDD1 − VDD2) / (2 VT). Each column predicts the ratio τ2/τ1 of the delay at VDD2 to the delay at VDD1.

| column | ratio τ2/τ1 | from the cell | from the device bench |
|---|---|---|---|
| Eq. 11 | exp((λ/m) x) | λ/m | m, to report λ only |
| Eq. 13 | (VDD2/VDD1) exp((λ/m) x) | λ/m | m, to report λ only |
| Eq. 13, time-scaled fit | (VDD2/VDD1) exp((λ/m) x) | λ/m of the table scaled in time | nothing |
| Eq. 10 | VDD1 B(VDD2) / (VDD2 B(VDD1)) | λ of the Eq. 11 fit | m |
| zero-fit | (VDD2/VDD1) exp((1 + η)(VDD1 − VDD2) / (m VT)) | nothing | m and η |

B(V) = (λV + m VT) [1/2 − exp(−λV / (2 m VT)) − exp(−λV / (m VT))] is the bracket of Eq. 9 as printed in the paper's text. The outer fraction of Eq. 9 and Eq. 10 in that text has no denominator, so the bracket is taken as it stands. Where B is zero or negative at either supply, Eq. 10 gives no ratio and the point is counted as undefined.

- λ/m is fitted by least squares of ln(τ2/τ1), less ln(VDD2/VDD1) for Eq. 13, against x through zero, over the grid points that both fit tables hold. λ is λ/m times the window m of the edge's device, and both values of λ are reported.
- The time-scaled fit finds the ratio R at which the VDD1 table, with slews and delays both multiplied by R, matches the VDD2 table: the mean of ln(R τ1(s/R) / τ2(s)) over the VDD2 grid points whose scaled slew lies inside the VDD1 table is brought to zero by bisection in ln R between 1.0001 and 10^4, and λ/m follows from R through Eq. 13. Where that mean does not change sign over the bracket, the arc has no such fit and the column is undefined for it. The mean jumps where a point's scaled slew crosses the edge of the VDD1 table, and on einvn_1's 0 to Z disable edge the bisection ends at such a jump, so its count of fit points (147 or 154) and its predictions at 0.40 V with the slew axis scaled depend on the last 1e-14 of ln R. Its slope does not (1.402).
- m and η are the device bench's window figures (doc/method.md, Device bench), measured over VGS from 0.40 to 0.50 V, m at |VDS| = 0.40 V and η between the sweeps at |VDS| = 0.40 and 0.50 V. The decade below Vth gives m = 1.83 and 2.63, which is moderate inversion and does not describe the fit range.
- Eq. 6 is fitted at VDD1 on A to Z and enable arcs only, as a line of delay against load on the smallest slew. Its slope gives I0/K and its intercept over the slope gives C_int. The exponent of Eq. 6 takes half the Eq. 13 slope, because that is the one choice under which Eq. 6 scales between supplies as Eq. 13 does (the paper's Eq. 6 and Eq. 11 differ by that factor 2). A disable row is one run written across the loads, so disable arcs get λ/m alone (design review L4).

| edge | device | reason |
|---|---|---|
| A to Z and enable, cell_rise | pfet_01v8_hvt | the pull-up drives Z high |
| A to Z and enable, cell_fall | nfet_01v8 | the pull-down drives Z low |
| disable, cell_rise (0 to Z) | nfet_01v8 | the disable bench measures the current of the pull-down that held Z low |
| disable, cell_fall (1 to Z) | pfet_01v8_hvt | the disable bench measures the current of the pull-up that held Z high |

## Predictions

Only points whose delays are positive on both tables enter a fit or an error, and the points left out are counted per arc, corner and column. A prediction is read from a table only inside it (bilinear between grid points, never extrapolated), and a target point outside is counted as outside. The signed error is predicted over simulated delay less one, so a negative error is a model that is faster than ngspice.

- From VDD1, point by point: each grid point of the target table is predicted from the VDD1 table at the same slew and load.
- From VDD1 with the slew axis scaled: the VDD1 table is read at the target slew divided by the column's ratio, so that slews and delays scale together, as they would in a library scaled in time. The time-scaled fit is made for this reading.
- From the rung above: each corner below the nfet_01v8 Vth is predicted point by point from the corner just above it, with the same fitted λ/m. Steps of 50 mV are the paper's own setting.
- At the smallest slew and load: one point per arc and corner, the step input and light load of the paper's simulations.

An arc and corner pair "can stand in" for a column when every one of its points is predicted and within 10 percent.

## Assumptions of the paper and where they fail here

- I0 does not change with the supply. Eq. 7 defines I0 with exp((VGS − Vth) / (m VT)), and in a cell VGS = VDS = VDD, so the gate drive changes with the supply as much as the drain bias does. Eq. 11 leaves all of it to λ.
- The delay is that of a step input. Our tables reach input slews many times the delay, where the delay follows the input ramp and changes far less with the supply. The point-by-point fit pools both regimes.
- exp(−VDS/VT) is negligible. At 0.35 V it is 1.2e-6, so this one holds.
- Eq. 10 reduces to Eq. 11. With the fitted λ/m, λV / (m VT) is 19 to 26 at 0.50 V, B(V) is close to (λV + m VT) / 2, and Eq. 10 gives a ratio near 1 where ngspice gives about 11.

## Results

From reports/study.md, written by `make run` at 5129408 on the rc_wires netlists (2026-12-22, eight workers, six cells, every rung and the kit corner). The figures of the C-only full runs of 2026-12-20 (8959259) that this section quoted before are in the git history of this file.

- The fitted λ is not a DIBL coefficient. The point-by-point Eq. 11 fit gives λ = 1.32 to 2.14 (median 1.47 on nfet_01v8 edges and 1.69 on pfet_01v8_hvt edges), 15 to 17 times the paper's PTM value of 0.1 in the median. At the smallest slew and load the Eq. 13 fit gives a median λ of 2.08 on both devices' edges, within 1.6 percent of 2 (1 + η) = 2.12 and 2.11 from the device bench. The fitted λ is therefore the gate drive (the 1) and the factor 2 of Eq. 11, and the DIBL share, 2η = 0.115 on nfet_01v8, is about 5 percent of it.
- Over whole tables the model cannot stand in. Point by point from 0.50 V, no arc and corner pair outside the fit rungs has every point within 10 percent for any column (0 of 324). With the slew axis scaled, Eq. 11 stands in at 9 pairs, Eq. 13 at 7, Eq. 13 with the time-scaled fit at 24 and the zero-fit ratio at 17. Even the time-scaled fit leaves 0.35 V 9 to 10 percent fast in the median and 0.60 V 41 to 45 percent fast, because the delay's supply sensitivity is not one constant over the ladder.
- At the smallest slew and load, the zero-fit ratio, which takes nothing from the cell, is the closest column below 0.50 V (median +2.5 percent on data arcs at 0.35 V, against −45.3 percent for Eq. 11). The pooled fit is pulled down by the slow-slew points, so Eq. 11 and Eq. 13 are fast there.
- Above threshold every column fails by orders of magnitude, because the delay no longer falls exponentially with the supply (reports/study/ladder-*.png).
- Eq. 10 is not a negligible refinement of Eq. 11. It predicts a ratio near 1 below threshold (−97 percent at 0.35 V) and is undefined nowhere on these rungs.

Median and worst signed error point by point from 0.50 V, in percent:

| corner | kind | Eq. 11 | Eq. 13 |
|---|---|---|---|
| tt_025C_0v60 | data | −16.3, −82.0 | −19.7, −82.7 |
| tt_025C_0v60 | enable | −17.8, +88.1 | −21.1, −83.7 |
| tt_025C_0v60 | disable | −32.1, +1033.1 | −34.8, +987.8 |
| tt_025C_0v35 | data | −41.2, +816.3 | −42.5, +796.4 |
| tt_025C_0v35 | enable | −37.3, +781.5 | −38.7, +762.4 |
| tt_025C_0v35 | disable | −4.0, +678.1 | −6.1, +661.2 |

The paper reports an average of 27.4 percent and a worst of 131.7 percent for Eq. 11, and 14.6 and 79.1 percent for Eq. 13 (its Table 2, a PTM 16 nm inverter with a step input and steps up to 50 mV). Over the rungs below Vth other than the fit rungs our averages are 60.1 and 59.9 percent from 0.50 V, and 34.9 and 34.9 percent from the rung 50 mV above. These are set beside each other for comparison only.
