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
     - tests/test_params.py refuses 0.41 um and 0.2 um and accepts 0.42 um, refuses L of 20.01 um and 0.149 um and accepts 20 um. The tail_tenth fault builds and simulates, but can't show a catch while crossing_delay fails on the clean design (see DR8 and case R2-1), so it stays open.
   * - DR2
     - The offset budget used one nfet mismatch constant, while the kit scales nfet mismatch by a geometry factor and the loads run near weak inversion.
     - high
     - A_VT is fitted per size against the kit expression, device weights come from the sized netlist, and the offset is held on 40-sample Monte Carlo at every corner.
     - Sign-off offset_sigma: 2.32 mV to 2.42 mV, met. The A_VT fit and the model against Monte Carlo belong to the model, which is not built, so that part is not covered.
   * - DR3
     - The trim DAC's taps did not reach the threshold minus the largest pedestal, so the code would pin at 0.
     - medium
     - The span covers pedestals of 2 mV to 8 mV with two codes of margin at each end.
     - Not covered: the trim DAC is not built.
   * - DR4
     - The kit's diode leaks tens of picoamperes when hot and ngspice adds gmin current, so a one-slope C_PD reads high.
     - medium
     - The pwm bench runs a dark case and two photocurrents, and sets gmin to 1e-15 S.
     - The pwm bench prints 25.5 pA of dark current at ss and 0.08 pA at tt in sign-off. tests/test_benches.py holds the two-slope C_PD to the C_PD behind the kT/C figure within 5 % at tt and ss. That test fails (5.2 % to 6.9 % apart) and is listed as a miss, see below.
   * - DR5
     - With VREF on the output side, each firing pixel kicks the shared VREF line.
     - medium
     - VREF drives the diode side and PD the output side.
     - tests/test_netlist.py checks that PD gates the output side and VREF the diode side. The eight-pixel bench on one VREF belongs to the trim DAC and is not covered. The kick now lands on PD instead, see case R2-1.
   * - DR6
     - The transient-noise check held only the reset switch's source to .noise, so a wrong shot-noise density went unseen.
     - medium
     - Each source is checked on a static case where it dominates.
     - Not covered: the transient-noise benches are not built.
   * - DR7
     - A dummy tied to VDD at the end of the row would short the mirror node to VDD.
     - medium
     - The row ends on the tail, each dummy's source and drain are on the tail and its gate on VDD, and the schematic holds the dummies.
     - tests/test_netlist.py checks that every strip next to a dummy is on the tail. Sign-off lvs matches 32 devices with the dummies, and supply_current is 0.60 uA at every corner.
   * - DR8
     - The delay budget used the small-signal lag where the first stage slews.
     - medium
     - The sizer uses the slewing lag with junction and wire capacitance.
     - The sizer is not built, so its estimate is not covered. Sign-off crossing_delay is 1.48 us to 1.74 us and misses, for the reason in case R2-1.
   * - DR9
     - The rings alone take about 85 um2, so the first area plan did not fit 400 um2.
     - medium
     - The area estimate counts rings, enclosures and long-L devices.
     - tests/test_layout.py holds the estimate within 10 % of the drawn box for the first sizes and four variants. Sign-off area is 380.44 um2, met.
   * - DR10
     - CI ran sign-off on the front end only.
     - medium
     - ``make test`` runs signoff on every configuration in signoff/.
     - The Makefile runs every signoff/*.toml except the limits files. Only the front end has a configuration so far.
   * - DR11
     - At ss, 1.62 V and -40 C the first window missed the delay and offset rows, and the reset switch has the least overdrive there.
     - high
     - ss_cold is a locked corner, and reset_settling holds the reset at every corner.
     - Sign-off at ss_cold: offset 2.32 mV, delay 1.51 us (missed, case R2-1), reset error 0.0023 mV.
   * - DR12
     - With VREF at 0.5 V the tail device had 23 mV across it at ss and -40 C.
     - high
     - The window moved to VRST 0.5 V and VREF 0.2 V.
     - The supply bench prints the tail node, 1.22 V to 1.44 V at 1.8 V in sign-off. At sf_cold and 1.62 V the tail device keeps 0.213 V (runner, schematic).
   * - DR13
     - Units of one width against a diode of another mirror by the wrong ratio, because the threshold depends on width.
     - high
     - Every mirror counts 0.42 / 4 units, the bias diode too.
     - tests/test_benches.py: I(M5) / I(bias) is 4.89 to 4.96 against 5, and I(M7) / I(bias) 2.488 to 2.498 against 2.5, at every locked corner.
   * - DR14
     - M6 tripped early, and with a strong tail the delay went negative.
     - high
     - M6 has the W/L of M4 and carries half the tail.
     - tests/test_benches.py: the offset bench without mismatch trips within 0.3 mV of VREF and the delay is above zero at every corner. The sizer's estimate is not covered.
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

Second review
-------------

A second reading of the plan raised two cases. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Case
     - Run
     - Result
   * - R2-1
     - The plan measured the crossing delay with PD held through the closed reset switch, which absorbs the charge that M2's gate-drain overlap pushes onto PD when the first stage switches. In the pixel PD floats, and the kick delays the crossing instead of speeding it.
     - benches/ramp.sp now lets PD float and sets the photocurrent to 0.3 V per 95 us near VREF. tests/cases/benches/ramp_through_switch.sp keeps the old stimulus for comparison.
     - Held: the schematic gives 1.05 us to 1.22 us floating against 0.48 us to 0.60 us held, and 1 pF added on PD brings the floating delay back to 0.57 us at tt. Extracted, 1.48 us to 1.74 us. The row stays open. A trial with a pfet cascode, gate on VSS, between each input device and its load removed the slowing of PD and gave 0.75 us to 0.87 us floating on the schematic at tt, ss_cold and sf_cold. That trial is not in the design.
   * - R2-2
     - reset_error_mv read as PD minus VRST is negative after an incomplete reset from a discharged PD, so the max-only row would pass a reset that failed by 100 mV.
     - The pwm bench now prints the magnitude. tests/test_benches.py cuts the reset short from 0 V and from 0.8 V.
     - Held and fixed: the cut resets give 26.4 mV below and 67.1 mV above VRST, both printed as positive errors that fail the 1 mV row, and the full reset gives 0.002 mV to 0.007 mV in sign-off.

Open misses
-----------

The two-slope C_PD lies 5.2 % to 6.9 % below the C_PD that the kT/C noise implies, at tt and ss on the schematic and the extracted netlist, against DR4's 5 %. With an ideal 10 kOhm resistor in place of the switch the noise came out 3.9 % above sqrt(kT/C), so the kit's noise model of a switch at zero drain-source voltage is suspected. That was not shown. The case stays in tests/test_benches.py as an expected failure and on the open-item list as catpix:miss:dr4_cpd_against_noise.
