Design review
=============

The plan of the front end was reviewed before any design work, and each finding was fixed in the plan. This table keeps each finding with the test or run that now covers it and what that showed. Runs named "sign-off" are ``signoff run signoff/frontend.toml`` on the extracted layout at the five locked corners. Tests are in tests/ and run under ``make test``. A finding whose part is not built yet is marked not covered, with the part named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR1
     - A tail fault that divided one 2 um device by ten asked for a 0.2 um pfet, which has no model bin, so the run crashed and counted as no catch.
     - high
     - M5 is ten 0.42 / 4 units, one line each, and the fault keeps one. The generator refuses any W below 0.42 um or L outside 0.15 um to 20 um, in the product and in every patched copy.
     - tests/test_params.py refuses 0.41 um and 0.2 um and accepts 0.42 um, refuses L of 20.01 um and 0.149 um and accepts 20 um. Sign-off catches tail_tenth: one unit left gives 2.75 us to 3.43 us against 0.95 us.
   * - DR2
     - The offset budget used one nfet mismatch constant, while the kit scales nfet mismatch by a geometry factor and the loads run near weak inversion.
     - high
     - A_VT is fitted per size against the kit expression, device weights come from the sized netlist, and the offset is held on 40-sample Monte Carlo at every corner.
     - Sign-off offset_sigma: 1.94 mV to 2.01 mV, met. 200 samples of the extracted netlist give 2.20 mV to 2.28 mV over the five corners, with 95 % intervals whose tops reach 2.53 mV (``python -m catpix offset``). ``python -m catpix fit`` fits A_VT at five sizes a device type against the kit's expression with its factor: the ratio of the sample A_VT to the kit's is 1.206 at 0.42 / 20 and 1.204 at 7 / 1 for nfet (factors 1.55 and 1.06, same draws), and tests/test_pelgrom.py holds the spread over sizes to 3 %. ``python -m catpix size`` takes each device's weight from the sized netlist, as the trip point's shift for 1 mV in series with its gates, and predicts 2.30 mV to 2.37 mV. tests/test_sizing.py holds the prediction within 30 % of 40 fixed-seed samples on the schematic at tt and at the worst predicted corner (ss), and of sign-off's 40 samples of the extracted netlist at the same corners, and holds the loads' weights within 10 % of gm4 / gm2 at balance (the weights, 0.97 to 1.06, lie within 0.3 % of that ratio). The sizer's prediction against every measured figure is the table in the model's manual, section Sizer.
   * - DR3
     - The trim DAC's taps did not reach the threshold minus the largest pedestal, so the code would pin at 0.
     - medium
     - The span covers pedestals of 2 mV to 8 mV with two codes of margin at each end.
     - Not covered: the trim DAC is not built.
   * - DR4
     - The kit's diode leaks tens of picoamperes when hot and ngspice adds gmin current, so a one-slope C_PD reads high.
     - medium
     - The pwm bench runs a dark case and two photocurrents, and sets gmin to 1e-15 S.
     - The pwm bench prints 25.2 pA of dark current at ss and 0.08 pA at tt in sign-off. tests/test_benches.py holds the two-slope C_PD to the C_PD behind the kT/C figure within 5 % at tt and ss. That test fails and is listed as a miss, see below.
   * - DR5
     - With VREF on the output side, each firing pixel kicks the shared VREF line.
     - medium
     - VREF drives the diode side and PD the output side.
     - tests/test_netlist.py checks that PD gates the output side and VREF the diode side, through the cascodes. The eight-pixel bench on one VREF belongs to the trim DAC and is not covered. The kick that lands on PD instead is case R2-1, which the cascodes mend.
   * - DR6
     - The transient-noise check held only the reset switch's source to .noise, so a wrong shot-noise density went unseen.
     - medium
     - Each source is checked on a static case where it dominates.
     - ``python -m catpix trnoise`` sizes the reset switch's, the photocurrent's, the dark current's and the comparator's sources from .noise on the extracted netlist at tt, and checks each alone on its own static case against a counterpart that .noise sees (the photocurrent's and the dark current's a resistor of 2kT/(qI) copied into PD): ratios 1.056, 0.995, 1.006 and 1.029 against a limit of 10 %. A test patch that doubles the photocurrent's density reads 1.408 and fails its case (tests/test_trnoise.py). t_int over 40 seeds lies at 0.924 and 0.965 of the model's reset and shot noise at 1 nA and 10 nA, inside the 99 % band of 0.716 to 1.296. The reset source leaves 0.90 of sqrt(kT/C_reset) on PD over 200 seeds (catpix:miss:trnoise_reset_below_ktc). The datasheet gives the figures (section Transient noise).
   * - DR7
     - A dummy tied to VDD at the end of the row would short the mirror node to VDD.
     - medium
     - The row ends on the tail, each dummy's source and drain are on the tail and its gate on VDD, and the schematic holds the dummies.
     - tests/test_netlist.py checks that every strip next to a dummy is on the tail. Sign-off lvs matches the layout with the dummies, and supply_current is 0.595 uA to 0.599 uA.
   * - DR8
     - The delay budget used the small-signal lag where the first stage slews.
     - medium
     - The sizer uses the slewing lag with junction and wire capacitance.
     - The sizer's delay estimate is the decision loop of DR19 with C1, Cc and the second stage's charge fitted at every corner on the ramp bench of the reference's extracted netlist (``python -m catpix size --fit``). tests/test_sizing.py holds it within 20 % of sign-off's ramp at ss and ff, where it reads 0.840 us and 0.647 us against 0.822 us and 0.632 us. Sign-off crossing_delay is 0.632 us to 0.822 us, met. The sizer's own budget of 0.7 us is out of reach, see Changes to the plan.
   * - DR9
     - The rings alone take about 85 um2, so the first area plan did not fit 400 um2.
     - medium
     - The area estimate counts rings, enclosures and long-L devices.
     - tests/test_layout.py holds the estimate within 10 % of the drawn box for the sizes that make builds and four variants. Sign-off area is 383.80 um2, met.
   * - DR10
     - CI ran sign-off on the front end only.
     - medium
     - ``make test`` runs signoff on every configuration in signoff/.
     - The Makefile runs every ``signoff/*.toml`` except the limits files. Only the front end has a configuration so far.
   * - DR11
     - At ss, 1.62 V and -40 C the first window missed the delay and offset rows, and the reset switch has the least overdrive there.
     - high
     - ss_cold is a locked corner, and reset_settling holds the reset at every corner.
     - Sign-off at ss_cold: offset 1.95 mV, delay 0.677 us, reset error 0.118 mV, all met.
   * - DR12
     - With VREF at 0.5 V the tail device had 23 mV across it at ss and -40 C.
     - high
     - The window moved to VRST 0.5 V and VREF 0.2 V.
     - The supply bench prints the tail node, 1.22 V to 1.44 V at 1.8 V in sign-off. At sf_cold and 1.62 V the sizer's balance run of the sized schematic leaves the tail 133 mV and the input pair 173 mV above their saturation voltage, against its budget of 50 mV (``python -m catpix size``).
   * - DR13
     - Units of one width against a diode of another mirror by the wrong ratio, because the threshold depends on width.
     - high
     - Every mirror counts 0.42 / 4 units, the bias diode too.
     - tests/test_benches.py: I(M5) / I(bias) is 4.89 to 4.96 against 5, and I(M7) / I(bias) 2.489 to 2.498 against 2.5, at every locked corner on the schematic.
   * - DR14
     - M6 tripped early, and with a strong tail the delay went negative.
     - high
     - M6 has the W/L of M4 and carries half the tail.
     - tests/test_benches.py: the offset bench without mismatch trips within 0.3 mV of VREF and the delay is above zero at every corner. The sizer holds its delay estimate above zero at the largest bias of its choices (0.489 us at 160 nA, ff).
   * - DR15
     - The kit's sf section holds the slowest pfet, where the tail had 18 mV of margin.
     - medium
     - sf_cold is a locked corner and the window moved.
     - Sign-off at sf_cold on every row. The crossings run (fs cold and hot) is not run and stays open.
   * - DR16
     - C_PD changes by 13 % to 23 % across the window, so one C_PD can't serve both the kT/C and the t_int checks.
     - medium
     - The pwm bench prints the C_PD near the reset level and the charge over the window.
     - tests/test_benches.py: kT/C against the reset-level C_PD within 20 % at tt, and t_int against the window charge over I_ph within 20 %, both pass. The 5 % check of DR4 is the open miss.
   * - DR17
     - The trim DAC's span was left behind when the window moved.
     - medium
     - DacParams computes the end resistors from the window.
     - Not covered: the trim DAC is not built.

Review of the kick revision
---------------------------

The first layout's crossing delay (case R2-1) led to a revision of the plan, which one reviewer checked with short runs of its own. Its findings, and how this revision of the block meets them:

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 25 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - DR18
     - The cascodes and a gate capacitor took the landed 380 um2 layout past 400 um2, the cascodes raised the offset sigma on the schematic to 2.84 mV, and a larger photodiode gives only about 1 fF per um2.
     - high
     - The capacitor is two 5 x 5 um MiM units over the comparator, with no silicon area of their own. The loads are 2 / 8 and M6 0.42 / 1.68, and the pair's fingers 1.75 um, sized with the capacitor. The cascodes sit in the well beside the loads, where the first layout had room.
     - The study in the datasheet (each candidate at every corner, with its command). The sizer then narrowed the pair's fingers to 1.5 um (below). Sign-off area 383.80 um2 and offset_sigma 1.94 mV to 2.01 mV, met. The cascodes' own share of the offset is below 0.03 mV by the device weights, so the 2.84 mV of the trial was the draw of 40 samples.
   * - DR19
     - The stall and the slewing lag were added, which overstated the kick's delay 2.3 to 2.8 times.
     - high
     - The decision is one loop, C1 dVo/dt = Gm (s t - Vo Cc / C_PD), in catpix/model/loop.py, whose two limits tests/test_loop.py holds.
     - tests/test_benches.py computes the loop at tt from the extracted netlist and its operating point at balance: 1.09 us against the ramp bench's 0.67 us, outside 30 %. Listed as catpix:miss:dr19_loop_against_ramp, see below.
   * - DR20
     - A gate capacitor with its plate on VDD makes PD follow VDD six times as much as VREF does, so 1 mV of supply drift moves the crossing by 0.155 us. No bench moved VDD.
     - medium
     - The capacitor's other plate is VSS. The ramp bench steps VDD by 10 mV during integration, with VREF a fixed fraction of VDD, and prints the shift.
     - Sign-off: the crossing moves by -0.019 us to 0.118 us for 10 mV, at most 0.012 us per mV. tests/test_benches.py holds PD's step to a hand calculation within 30 % (1.21 mV against 1.34 mV at tt, extracted), and the shift to 30 % of PD's share (0.032 us against 0.051 us). The calculation needs the input pair's gate-to-well capacitance and its body effect through the gate-to-source capacitance. The extracted wiring to VDD alone gives a shift of the other sense.
   * - DR21
     - Node movements read from operating points either side of the trip catch the first stage at its rail, so the kicked charge reads 0.004 fC or 0.8 fC.
     - medium
     - The ramp bench prints the movements of PD, stage1 and the tail from the extrapolated crossing to the OUT edge.
     - The loop's hand calculation in tests/test_benches.py takes them from there. The tail rises 6.2 mV to 7.4 mV, mostly near the trip, which is why a Cc taken at the OUT edge overstates the loop (DR19).

Second review
-------------

A second reading of the plan raised four cases. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Case
     - Run
     - Result
   * - R2-1
     - The plan measured the crossing delay with PD held through the closed reset switch, which absorbs the charge that M2's gate-drain overlap pushes onto PD when the first stage switches. In the pixel PD floats, and the kick delays the crossing instead of speeding it.
     - benches/ramp.sp lets PD float and sets the photocurrent to 0.3 V per 95 us near VREF. It prints the delay from PD's crossing and from the extrapolated crossing and takes the larger. tests/cases/benches/ramp_through_switch.sp.j2 keeps the old stimulus, and tests/test_benches.py holds its delay to the decision loop without coupling.
     - Held on the landed design: 1.05 us to 1.22 us floating against 0.48 us to 0.60 us held on the schematic, 1.48 us to 1.74 us extracted. Fixed: with the cascodes, the MiM capacitor and the shielded PD, sign-off gives 0.632 us to 0.822 us, and the tail_tenth fault is caught. tests/test_benches.py shows each of the two readings as the larger, on the revised and on the landed design.
   * - R2-2
     - reset_error_mv read as PD minus VRST is negative after an incomplete reset from a discharged PD, so the max-only row would pass a reset that failed by 100 mV.
     - The pwm bench now prints the magnitude. tests/test_benches.py cuts the reset short from 0 V and from 0.8 V.
     - Held and fixed: the cut resets give 131.1 mV below and 183.5 mV above VRST with the larger C_PD, both printed as positive errors, and the full reset gives 0.016 mV to 0.118 mV in sign-off.
   * - R2-3
     - An array that varies only the offset is corrected exactly by one gain from a flat field, so the calibration's residual would be zero by construction.
     - Not run: the behavioural array is not built. The rule stands in the reason of catpix:calibration:residual: each pixel carries the extracted dark current at the corner's temperature, the crossing delay as a function of the slope and C_PD(V), and the residual is the worst over at least four photocurrents other than the flat field's, over two decades, at every corner.
     - Open with the calibration.
   * - R2-4
     - Metal over the photodiode shades it, and nothing held it off.
     - catpix/checks/photodiode.py reads the built GDS and reports every shape of poly, li1, the cuts and the metals up to met5 and capm over the diode, except the contact column and the li that joins it to PD. tests/test_checks.py runs it on the layout that make built and on a copy with a met1 strip across the diode (tests/faults/met1_over_photodiode.py). The LEF is not built; the reason of catpix:frontend:lef holds its obstructions.
     - The product's layout has nothing over the diode, and the patched copy is reported with its met1 strip. A li1 square off the contact band is reported too.

Changes to the plan
-------------------

The block follows the plan's revision with these changes, each measured on the benches:

- The comparator is sized by ``python -m catpix size`` from params/size/targets.toml (the model's manual, section Sizer). It narrows the pair's fingers from 1.75 um to 1.5 um, the narrowest finger whose pair sigma by (18) meets the plan's 2.0 mV (1.936 mV, 18 um2 a side), keeps the loads at 2 / 8 and M6 at 0.42 / 1.68, and keeps 80 nA of bias. The area went from 392.52 um2 to 383.80 um2, and the offset's sigma from 200 samples of the extracted netlist from 2.08 mV to 2.17 mV to 2.20 mV to 2.28 mV.
- The plan budgets the loads at 1.0 mV after their weight, with gm3 / gm1 near 0.4. The sized netlist gives the loads a weight of 0.97 to 1.06, because the loads run as near weak inversion as the pair does, so 2 / 8 loads take 1.24 mV to 1.36 mV. Loads of 2 / 12, which give about 1.0 mV, take the area estimate to 420 um2 to 430 um2. The sizer therefore chooses the loads by the whole offset's budget of 2.4 mV, and prints their share.
- The plan's delay budget of 0.7 us at every corner is out of reach within its supply budget of 1.0 uA, and the block keeps 0.632 us to 0.822 us against the row's 0.95 us. When the comparator decides, the second stage's fall pulls VBP down through M7's gate-drain capacitance, the tail takes more current and the tail node rises by 6 mV to 8 mV, and M2's gate-to-source capacitance lifts the floating PD by about 2 mV. A comparator fast enough for 0.7 us answers that kick, and OUT falls back and rises again after its edge, which the pixel's counter would count twice. Three attempts were made, with the figures of doc/probes/second_edge.py on the schematic and of ``python -m catpix size --compare`` on the extracted netlist. More bias current: after extraction 0.7 us needs 110 nA (0.680 us at ss), and OUT falls again at ff from 100 nA, and on the schematic with an ideal VREF from 90 nA. More decoupling on VBP: only an 8 / 8 um pfet holds OUT at 130 nA on the schematic, at 442.5 um2 by the area estimate. Wider loads with a shorter M6: loads of 2.5 / 8 and 3 / 8 fall again from 90 nA and 100 nA, at 414.8 um2 and 449.4 um2. A fourth trial gave the gates of M7 and of the decoupling pfet a node of their own behind a pfet of 0.42 / 4 with its gate on VSS, drawn on a copy of the layout that was not kept. It held OUT up to 160 nA on the schematic. The body effect leaves that pfet in subthreshold, though, so at ss_cold and sf_cold a leakage of about 1 pA lifted M7's gate by 0.23 V to 0.31 V and M7 lost its current, and after extraction the comparator was slower, 0.919 us at ss at 80 nA, so that 0.7 us needed 140 nA (0.679 us) and about 1.05 uA. An nfet of 0.42 / 4 with its gate on VDD in its place falls again from 100 nA, and with one of 0.42 / 20 a measurement of the ramp bench fails at ss and ss_cold. The sizer lists the delay as out of reach in its target file and takes the fastest bias without a second edge, and the case is on the open-item list as catpix:miss:delay_margin_second_edge.
- The capacitor is a MiM capacitor of two 5 x 5 um units. The study shows that every candidate meets the delay and that only the MiM capacitor stays under 400 um2.
- The cascodes are 1 / 0.5 um, not 1.5 / 0.5 um, which lowered the delay at ss after extraction from 0.839 us to 0.819 us on an earlier layout.
- The loads are 2 / 8 and M6 0.42 / 1.68, and the pair's fingers 1.75 um, for offset and delay together (study rows loads_2x8 and pair_wide).
- A pfet of 2 / 4 um under the bias gate holds VBP to VDD. Without it, the second stage's fall pulled VBP down through M7's gate-drain capacitance, and OUT fell again 0.14 us to 0.16 us after its edge on the schematic at sf_cold and ff, and after extraction at ff in one sign-off run. tests/test_benches.py now holds OUT high after its edge at every corner.
- The offset bench finds the trip point by bisection in place of a 600-point DC sweep, which with the cascodes started a gmin stepping at every point. One run on the extracted netlist took 40 s, and now takes about 1.5 s with 16 halvings of the 60 mV window, which leave the trip point known to 0.9 uV in place of 0.1 mV. The six samples compared at ss on the extracted netlist printed the same offsets with 16 halvings as with 24.
- The ktc bench integrates up to ten times the reset switch's bandwidth in place of 100 GHz. With resistance extracted, the photodiode's diffusion and the wiring add the thermal noise of their own pieces at the PD port, which read 0.47 mV to 0.58 mV up to 100 GHz, while the charge that the switch leaves is still kT over the total capacitance (0.15 mV).
- The runner gives each run the cards of its corner's section of the kit's combined library, with the resistors and capacitors of the corner as the limits file names them (high at ss, ss_cold and sf_cold, low at ff), as signoff does. It used to take ngspice's ``.lib`` card of the process section alone, so the project's own runs at those corners had typical resistors and capacitors, and every run spent about 4 s reading every section of the library. At ss on the schematic the MiM capacitors' high section raises the ramp's photocurrent from 650 pA to 702 pA for the same slope, and the delay moves from 0.628 us to 0.617 us. The tests on the schematic took 13 min 6 s on two cores before and 1 min 38 s after.
- Every contact and via on PD, on the reset switch's VRST side and on the MiM bottom plate's tie to VSS has at least two cuts, so that one open cut cannot take part of C_PD away unseen. The switch keeps W = 0.42 um, with its diffusion lengthened so that each side takes a second licon behind the first. The area stays 392.52 um2, and catpix/checks/cuts.py, run by tests/test_layout.py, counts the cuts of every connection from the GDS. The connections that keep one cut are listed in the datasheet with their reasons.
- The ramp bench takes its slope as a parameter, ends each transient a fixed time after its last event, and lets ngspice's step control shorten the steps where the comparator decides in place of a fixed 20 ns step. A run on the extracted netlist takes about 5 s in place of 19 s, and the delay lies within 0.7 ns of a 2 ns step where the fixed step read it 7 ns to 13 ns long, on the layout before the two-cut change.
- The pwm bench uses 700 pA and 1.4 nA, so that t_int stays near 90 us with C_PD near 200 fF.
- The ramp bench's VREF is a fixed fraction of VDD, as the trim DAC's tap will be, so that the VDD-step case sees VREF's own sensitivity.
- The model's regression is gated on the recomputation with the CODATA constants. The plan's 0.3727 mV and 1.2691 mV follow from k = 1.38e-23 J/K and q = 1.6e-19 C. The CODATA values give 0.37282 mV and 1.27001 mV, within 0.1 % of the plan's and gated against both. The plan's dark-current figures (0.2546 uV and 80.50 uV) are the reference's own Table 3, 0.10 % and 0.12 % from the recomputation (0.25485 uV and 80.592 uV), so they are printed beside it and not gated.
- The A_VT fit holds each side's drain at half the supply instead of a diode connection, which lets drain-induced barrier lowering hide part of the threshold difference at short channels. Its law covers L from 0.5 um up, because at L = 0.15 um only 93 % of the pfet's drawn threshold reaches the gate.
- The transient-noise sources are TRRANDOM (a Gaussian value held for one step) in place of the plan's TRNOISE, because ngspice 45 fills TRNOISE's pool from the process id when it starts and no seed repeats a run, while setseed repeats TRRANDOM. A noise current is a held voltage through a noiseless 1 nS transconductance, because a current source's TRRANDOM kept its first value in the pwm bench beside the other sources. The pwm bench with noise runs in two parts, a reset run and an integration run from the level that it leaves, because the reset switch's source needs steps of 0.2 ns that an integration of 60 us cannot afford, and a trial that ended that source inside one run with ngspice's stop, alter and resume left a held current fixed after the resume.

Open misses
-----------

The two-slope C_PD lies 15.6 % to 16.5 % below the C_PD that the kT/C noise implies on the schematic at tt and ss, and 7.4 % below it at ss on the extracted netlist with the corner's high capacitors, against DR4's 5 %. The extracted netlist at tt agrees within 3.7 %. The ktc bench's band holds 97 % of the sampled noise, and after extraction the resistance of the photodiode's diffusion adds noise of its own pieces, so the two checks do not see one C_PD. The case stays in tests/test_benches.py as an expected failure and on the open-item list as catpix:miss:dr4_cpd_against_noise.

The decision loop of DR19 gives 1.09 us at tt on the extracted netlist against the ramp bench's 0.67 us. Its coupling-free lag alone, at the ramp's swing of stage1, is 0.81 us, because stage1 already rises when PD passes VREF, and the tail's 7 mV rise up to the OUT edge comes mostly near the trip, so that Cc taken there overstates the feedback over the rise. The case stays as an expected failure and on the open-item list as catpix:miss:dr19_loop_against_ramp. The sizer therefore fits C1, Cc and the second stage's charge on the ramp bench, and its estimate then lies within 2 % to 5 % of the extracted ramp from 80 nA to 130 nA (the model's manual, section Sizer).

The quarter-area input pair is caught in the sign-off run named in the datasheet, at 3.80 mV to 3.89 mV, but its sigma from 200 samples of its extracted netlist is about 3.5 mV, so a 40-sample reading can fall under 3 mV with other draws. It read 2.71 mV to 2.73 mV in two earlier layouts of this design. The better loads lower every offset, the fault's too.

The block misses the sizer's delay budget of 0.7 us at tt (0.737 us) and ss (0.822 us), because a faster comparator answers the kick of its own decision and OUT falls again after its edge (Changes to the plan). tests/test_sizing.py holds the sign-off delay to 0.7 us at every corner and keeps tt and ss as expected failures, listed as catpix:miss:delay_margin_second_edge.

The area estimate of catpix/layout/rules.py has two branches that no drawing can check, because the layout draws only the cascoded pair and a MiM capacitor: the block without cascodes (380.4 um2 for the landed sizes) and the pfet gate capacitor with its own well (414.1 um2 for cascode_pfet_3, of which the well adds 33.7 um2). tests/test_layout.py holds each branch to a sum by hand and keeps the comparison with a drawing as an expected failure (catpix:miss:area_without_cascodes and catpix:miss:area_pfet_capacitor). The study's statement that a pfet capacitor takes the block past 400 um2 rests on that undrawn term.

The transient-noise bench's reset source leaves 0.900 of sqrt(kT/C_reset) on PD over 200 seeds (``.venv/bin/python doc/probes/reset_levels.py``), inside the 99 % band of 200 seeds (0.872 to 1.130) and outside the 95 % band, and another 200 seeds, drawn with an earlier window of the source, gave 0.868 (catpix:miss:trnoise_reset_below_ktc). The source holds the density of the closed switch, while the channel's resistance and with it its noise rise as the switch opens, so the level that freezes on PD carries less than kT/C. The check of the 40 seeds that CI runs reads 0.995 and passes. The shortfall moves the model's variance of t_int by under 2 %, so the spread of t_int agrees with the model.

At a tenth of the specified light the comparator's kick on PD outlasts its decision. On the extracted netlist at tt OUT rises, falls back to 11 mV and rises twice more within 0.7 us, because each edge of the first stage pushes PD about 0.5 mV back above VREF, and that charge (about 0.1 fC) takes 1.5 us to discharge at 67 pA. At ff PD swings by about 1 mV about VREF with a period of 0.25 us for 6 us before OUT rises, so the delay there is 6.60 us. On the schematic OUT falls back to VSS at tt and ss. The crossing_delay row is specified at the nominal slope, where OUT rises once at every corner on the ramp bench. The figures are in the datasheet (section Delay against the light), tests/test_ramp.py keeps tt and ss on the schematic as expected failures, and the case is listed as catpix:miss:dim_light_second_edge. A latch or hysteresis after the second stage would hold OUT once it has risen, and is left for the comparator's next revision, together with the second edge that caps the bias.
