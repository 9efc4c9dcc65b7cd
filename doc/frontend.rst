Pixel front end
===============

The front end converts light into a pulse width. The photodiode cathode PD is reset to VRST while RST is high. When RST falls, the photocurrent discharges PD, and the comparator raises OUT when PD crosses VREF. The time from the fall of RST to the rise of OUT is the integration time, t_int = (Vrst - Vref) C_PD / I_ph.

PD floats during integration on a few hundred picoamperes, so any charge that the comparator pushes back onto PD while it decides stalls the crossing. Three parts of the block keep that charge small. Each unit of the input pair drives its load through a pfet cascode whose gate is on VSS, so the drain of the PD-side device hardly moves when the first stage switches. A MiM capacitor of about 100 fF from PD to VSS raises C_PD to about 200 fF, which raises the photocurrent for the specified ramp and dilutes what is left of the kick. A pfet under the bias gate holds VBP to VDD, so the second stage's fall does not pull the tail current through VBP.

The comparator has two stages. A pfet input pair (M1 on VREF, M2 on PD) with a tail of ten pfet units works through the cascodes (M1C, M2C) into an nfet mirror (M3 diode-connected on the M1 side, M4 on the M2 side). The second stage M6 has the W/L of M4 and carries the current of M7, five pfet units, so it trips where the first stage balances. An inverter (M8, M9) drives OUT. Every mirror counts units of one 0.42 / 4 pfet, and the bias diode that the array shares is two such units. The block is verified with exactly 80 nA into the diode, and after extraction OUT falls again after its edge at ff from 100 nA (the model's manual, section Sizer).

Ports
-----

======  =========  ==========================================================
Port    Direction  Function
======  =========  ==========================================================
VDD     supply     1.62 V to 1.98 V, 1.8 V nominal
VSS     supply     ground, the only net that taps the substrate
VRST    input      reset level, 0.5 V
RST     input      reset gate, at VDD during reset
VREF    input      comparator threshold, 0.2 V
VBP     input      pfet bias from the array's diode-connected pfet
PD      analog     photodiode node, brought out for probing and test
OUT     output     low during integration, rises when PD crosses VREF
======  =========  ==========================================================

Devices
-------

The sizes are read from params/frontend.toml, which ``python -m catpix size`` writes from the targets in params/size/targets.toml (the model's manual, section Sizer).

========  ===============================  =======================================================
Device    Kit device                       Size (W / L in um)
========  ===============================  =======================================================
D1        sky130_fd_pr__diode_pw2nd_05v5   6 x 6 drawn, anode VSS, cathode PD
C_1, C_2  sky130_fd_pr__cap_mim_m3_1       5 x 5 each, top plate PD, bottom plate VSS
MR        sky130_fd_pr__nfet_01v8          0.42 / 0.15, VRST to PD
M1        sky130_fd_pr__pfet_01v8          two units of 3 / 3, each drawn as two 1.5 / 3 fingers
M2        sky130_fd_pr__pfet_01v8          as M1
MD        sky130_fd_pr__pfet_01v8          1.5 / 3, one end dummy at each end of the pair row
M1C, M2C  sky130_fd_pr__pfet_01v8          two units of 1 / 0.5 each, gate on VSS
M3, M4    sky130_fd_pr__nfet_01v8          2 / 8
M5        sky130_fd_pr__pfet_01v8          ten units of 0.42 / 4
MDC       sky130_fd_pr__pfet_01v8          2 / 4, gate VBP, source, drain and well on VDD
M6        sky130_fd_pr__nfet_01v8          0.42 / 1.68
M7        sky130_fd_pr__pfet_01v8          five units of 0.42 / 4
M8, M9    nfet_01v8, pfet_01v8             0.42 / 0.15
========  ===============================  =======================================================

Layout
------

The cell is 34.875 um by 11.005 um, 383.80 um2. The upper band is an n-well with the input-pair row, drawn as dummy, A, B, B, A, dummy, where each unit's two fingers share their drain so that every unit and the row itself end on the tail. M2's gate contacts and PD's li bar lie below the row, VREF's above it. The tail and casc2 buses run on met1 over the row, and casc1 rises on met2 to a bus above it.

The lower band holds the photodiode in the bottom left corner with the reset switch beside it, and the nfets, in one p+ ring tied to VSS. M3 lies at the bottom and M4 above it under one gate, drains on the right, and M6 with M8 sits above M4, so that stage1 runs a few micrometres from M4's drain to M6's gate. The well continues down at the right inside an L-shaped n+ ring tied to VDD. It holds the cascodes as a column next to the p ring, in the order A, B, B, A of the pair's units, the inverter pfet above them, and the tail, second-load and decoupling units under one bias gate.

A met3 plate tied to VSS covers the comparator from the loads to the right ring. The two MiM top plates sit on it over the well, and reach PD through met4 and a via stack at the first of M2's gate contacts. The plate shields every wire below it from PD's met4. Between PD's li bar and the stage2 and OUT lines, a met1 and a met2 line tied to VSS run along the gap between the two rings. Routing otherwise uses li1, met1 and met2. Nothing but the photodiode's own contact column and the li that joins it to the reset switch lies over the photodiode.

Every contact and via on PD, on the VRST side of the reset switch and on the bottom plate's tie down to the p ring has at least two cuts, so that one open cut cannot leave PD with part of its capacitance. The reset switch keeps its 0.42 um width and takes the second contact of each side behind the first, in a diffusion 1.4 um long. Each of M2's gate heads has two contacts, and the stack from PD's li bar to the top plates is two cuts wide at every level. The VSS shield's ties, the VDD and VSS pins, the input-pair row's strips and gate heads, the M1C units' gate heads and the cascodes' load, casc1 and casc2 strips have two cuts as well. tests/test_layout.py finds these connections in the GDS, traces their nets from the pin labels and holds each at two cuts or more. The VSS shield is found as the VSS met1 and met2 within 2 um of PD's li1, met1 and met2, and its tie down to li1 is held to two cuts at each level. Each bottom plate is followed down on its own. A piece of li1, met1 or met2 within 2 um of PD that reaches no diffusion, poly or label is reported as floating (no tie), and the check fails, so a shield with one via removed and one with both removed fail it.

The connections that keep one cut are listed below as ``python -m catpix.checks.cuts build/gds/pixel_frontend.gds`` counts them, and tests/test_layout.py holds the counts of the table to the GDS. A connection is every cut of one layer that joins one shape of the layer below to one shape of the layer above.

.. list-table:: Connections of one cut
   :header-rows: 1

   * - Cut
     - Count
     - Nets
     - Place
     - Reason
   * - licon from diff to li1
     - 30
     - VDD, tail, stage2
     - both ends of the ten tail and five second-load units
     - The 0.42 um unit takes one licon across its width, and a second behind it would make every unit 0.68 um longer. An open cut takes one unit out of its group.
   * - licon from diff to li1
     - 6
     - stage2, OUT, VSS, VDD
     - both sides of M6, M8 and M9
     - The 0.42 um diffusion takes one licon across its width. An open cut stops the second stage or the inverter.
   * - licon from poly to li1
     - 2
     - VSS
     - the gate heads of the two M2C units
     - The two 0.5 um gates stand 0.78 um apart on one diffusion, too close for heads two licons wide, and heads two licons long would move the cascodes and everything to their right by 0.34 um. An open cut leaves one cascode's gate floating.
   * - licon from poly to li1
     - 6
     - load, stage1, stage2, VBP, RST
     - the gate heads of M3 and M4, M6, M8, M9, the tail and second-load units, and MR
     - The head is the gate's only contact, so an open cut leaves the gate floating and stops the comparator or the reset rather than moving a figure.
   * - mcon from li1 to met1
     - 11
     - load, stage1, stage2, tail, OUT
     - the drains of M3, M4, M6, M8 and M9, the gates of M3 and M4, M6 and M9, the cascodes' stage1 strip, and the bars of the tail and second-load units
     - The net has no other path there, so an open cut stops the comparator.
   * - mcon from li1 to met1
     - 2
     - VSS
     - both ends of the tie of the cascodes' gates
     - The tie is the cascodes' only path to VSS. An open cut leaves their gates floating.
   * - mcon from li1 to met1
     - 3
     - VBP, RST, VREF
     - the pins
     - The pin's only contact. An open cut disconnects the port.
   * - via from met1 to met2
     - 4
     - casc1, casc2, tail
     - the drops of casc1 and casc2 at the cascodes, and both ends of the tail's drop
     - The net has no other path there, so an open cut stops the comparator.

The extracted coupling from PD is 0.020 fF to stage1, 0.019 fF to stage2 and 0.015 fF to OUT, against a bound of 0.05 fF that tests/test_checks.py holds. Its coupling to VDD is 3.03 fF and to VSS 6.61 fF. These are from ``signoff extract signoff/frontend.toml`` on the layout that the sign-off run below checked. The layout before the second cuts gave 0.020 fF, 0.022 fF, 0.011 fF, 2.98 fF and 6.37 fF by the same command.

A net of the extracted netlist with no port, no device terminal and no resistor to either is floating metal, and its coupling is counted in series, as C_PF C_FX over the piece's whole capacitance (``python -m catpix.checks.coupling build/extracted/pixel_frontend.spice`` prints the drawn and the series parts). The built layout has no floating net. With both of the shield's vias removed the met2 shield floats, couples 0.146 fF to PD and 0.129 fF to OUT, and PD's coupling to OUT reads 0.0244 fF, of which 0.0099 fF runs through the piece. That is still under the bound, so the cuts check is what fails that layout.

Operating point
---------------

At 1.8 V the front end draws 0.39 uA to 0.40 uA with PD above VREF and 0.60 uA with PD below it, where the second stage conducts. The tail node sits at 1.22 V to 1.44 V over the five corners at 1.8 V. At sf_cold and 1.62 V, with PD at VREF, the tail device keeps 0.228 V across it and the input pair 0.232 V, against saturation voltages of about 0.1 V (runner, schematic and extracted netlist alike). The falling edge of RST leaves a pedestal of 1.4 mV to 2.1 mV, and C_PD near the reset level is 176 fF to 229 fF. The reset switch's bandwidth on C_PD is 66 MHz to 353 MHz. The other figures are from the supply, pwm and ktc benches in the sign-off run named below.

Specification
-------------

The comparator's input offset is best estimated from 200 mismatch samples of the extracted netlist at each locked corner. The table below gives the sigma of those samples with its 95 % confidence interval, taken from the chi-squared distribution with 199 degrees of freedom, so it assumes that the offset is normally distributed. It was made outside CI by ``python -m catpix offset``, which runs ``signoff sim`` of the offset bench on the extracted netlist at each corner. It was run on the layout of this revision, on four cores.

.. include:: offset_estimate.rst

The gate is the row offset_sigma in the table that follows, the sigma of 40 samples at each corner, which ``signoff run`` judges against 3 mV on every commit. Sign-off draws its samples with seeds 1 to 40, which are the first 40 of the 200 above, so the last column is the gate's reading (1.942 mV to 2.005 mV in both). A sigma from 40 samples scatters by about 11 %, and its 95 % interval runs from 0.82 to 1.28 times the sigma, and these 40 read 12 % below the estimate from 200. The upper end of the interval is 2.53 mV at most, under the limit of 3 mV. The sizer's prediction from the device weights, 2.30 mV to 2.37 mV, lies 3 % to 6 % above the estimate.

Every row is judged on the extracted netlist, with resistance and capacitance, at tt (1.8 V, 27 C), ss (1.62 V, 85 C), ss_cold (1.62 V, -40 C), sf_cold (sf, 1.62 V, -40 C) and ff (1.98 V, -40 C), the offset over 40 mismatch samples at each. The figures are from ``signoff run signoff/frontend.toml`` (signoff 1.6c) on 2026-12-23, whose verdict was SIGNOFF PASS, the run that CI repeats on every commit.

==============  ==================  ==================  ================  ======
Row             Limit               Worst               Range             Status
==============  ==================  ==================  ================  ======
offset_sigma    at most 3 mV        2.005 mV, ss        1.942 to 2.005    met
supply_current  at most 2 uA        0.599 uA, ss        0.595 to 0.599    met
crossing_delay  at most 0.95 us     0.822 us, ss        0.632 to 0.822    met
ktc_noise       at most 0.5 mV rms  0.148 mV, tt        0.116 to 0.148    met
area            at most 400 um2     383.80 um2          one value         met
reset_settling  at most 1 mV        0.118 mV, ss_cold   0.016 to 0.118    met
==============  ==================  ==================  ================  ======

Each change of the layout renumbers the extracted devices, so that each device draws other numbers under the same seeds, and the gate's reading moves with the layout even where the design does not. The layouts on the way to the previous revision, with 1.75 um fingers, read 1.95 mV to 2.70 mV with one design of the comparator. The schematic's device weights give 2.30 mV to 2.37 mV, inside the interval of every corner.

Both planted comparator faults are caught: one tail unit left gives 2.74 us to 3.43 us, and a quarter-area input pair 4.06 mV to 4.15 mV. With the previous revision's 1.75 um fingers the quarter pair's own sigma was about 3.5 mV (200 samples of its extracted netlist at tt), and in two earlier layouts it read 2.71 mV to 2.73 mV and was not caught, so its 40-sample reading depends on the draws.

The crossing delay misses the sizer's budget of 0.7 us at tt (0.737 us) and ss (0.822 us). More bias current would reach it (0.680 us at ss with 110 nA), but a comparator that fast answers the kick that its own decision sends through VBP and the tail onto PD, and OUT falls again after its edge. The bias therefore stays at 80 nA, the fastest without a second edge on the schematic with an ideal VREF. The design review gives the attempts (section Changes to the plan), and the model's manual the sizer's figures (section Sizer).

The crossing
------------

The ramp bench lets PD float and discharges it with a photocurrent scaled to 0.3 V in 95 us between 40 mV and 20 mV above VREF. Two runs that stop 10 mV above VREF set the photocurrent. The third runs on until OUT has been high for 20 us, and the run with the VDD step stops 10 mV below VREF, so PD never falls far below VSS. It prints the delay from PD's crossing of VREF and from the extrapolated crossing, where the line through those two points reaches VREF, and delay_us is the larger. The cascodes leave a small kick of the other sense: PD speeds up to 3.18 mV/us to 3.21 mV/us over its last 20 mV, so the delay from the crossing is the larger, by 0.04 us to 0.11 us. On the landed design, which PD's stall delayed, the extrapolated reading was the larger by 0.32 us to 0.44 us.

A second case steps VDD up by 10 mV 18 us after the fall of RST at the specified slope (proportionally earlier in brighter light, so that the step always comes about a fifth of the way to the crossing), with VREF a fixed fraction of VDD as a tap of the trim DAC gives it. PD then moves up by 1.24 mV to 1.47 mV and VREF by 1.01 mV to 1.23 mV, and the crossing moves by -0.019 us to 0.118 us (0.12 % of the 95 us ramp at ff). PD follows VDD through its wiring (3.03 fF), through M2's gate-to-well capacitance and through the pair's common source, which the body effect lifts with VDD and which couples to PD through M2's gate-to-source capacitance. The wiring alone predicts a shift of the other sense. The hand calculation in tests/test_benches.py with all three terms gives 1.21 mV for PD's step at tt against the bench's 1.34 mV, and a shift of 0.032 us against 0.051 us.

At the specified slope OUT rises once on the ramp bench. The bench prints OUT's lowest level in the 20 us after its edge, and tests/test_benches.py holds it above VDD/2 at every corner on the extracted netlist, and on the schematic with the bench's ideal VREF (EREF). With VREF behind 10 kohm and 1 pF the schematic fails at ff, because OUT falls back after its edge and rises again, while the extracted netlist keeps one edge. At a tenth of the light OUT does not rise once (see below). Before the decoupling pfet was added, the second stage's fall pulled VBP down through M7's gate-drain capacitance, the tail current jumped, and the tail node pushed PD back above VREF. OUT then fell again 0.14 us to 0.16 us after its edge on the schematic at sf_cold and ff, and after extraction at ff in one sign-off run.

The bench's parameter slope sets PD's fall in V/s, and its default is {0.3/95u}. The first photocurrent guess, the time of the VDD step and the times at which PD is read around it scale with the light, the slope over the specified one. Each transient ends at its last event. After the OUT edge the bench watches OUT for 20 us, or only until PD has fallen a further VREF/2 where the light is more than 1.58 times the specified one (a slope over 5 mV/us), because PD would otherwise fall below VSS and forward-bias the photodiode, which stopped ngspice with "Timestep too small" at ten times the light. The longest time step lets PD fall by step_fall (0.6 mV, 190 ns at the specified slope). The charges that move while the comparator decides are femtocoulombs, so the deck sets chgtol to 1e-18 C, reltol to 1e-4 and trtol to 1, which let the step control shorten the steps there. At the five corners, on the layout before the two-cut change, the delay then lies within 0.7 ns of a run with a 2 ns step (``signoff sim signoff/frontend.toml ramp --at step_fall=6.3u``), and a run takes 4.3 s to 5.1 s in ``signoff sim``. A fixed step of 20 ns, which the study below still used, read the delay 7 ns to 13 ns long and took 18.2 s to 19.5 s. On the layout before the two-cut change, against runs with a 2 ns step (``signoff sim signoff/frontend.toml ramp --corner tt,ss --at 'slope={0.9/95u}' --at step_fall=19u``, and the same with {0.1/95u} and 2.1u), delay_us lay 1.5 ns to 1.6 ns short at three times the slope and within 2.0 ns at a third.

Delay against the light
-----------------------

The pixel works over two decades of light, and the calibration reads the delay at several photocurrents. The table gives delay_us on the extracted netlist at the five locked corners from a tenth to ten times the specified slope, made outside CI by ``signoff sim signoff/frontend.toml ramp --corner tt,ss,ss_cold,sf_cold,ff --at 'slope={0.3/950u},{0.3/300u},{0.3/95u},{0.3/30u},{0.3/9.5u}'`` (signoff 1.6c) at commit 0c4104a, with the layout that ``make`` built there. Every run gave every figure, and the slope between 40 mV and 20 mV above VREF lies within 0.01 % of the one asked for. The crossing_delay row is specified at 0.3 V in 95 us only. The photocurrent is the one that the bench found at tt.

=============  ===============  ==========  ======  ======  =======  =======  ======
Slope (mV/us)  Light            I_ph at tt  tt      ss      ss_cold  sf_cold  ff
=============  ===============  ==========  ======  ======  =======  =======  ======
0.316          0.1              67 pA       2.077*  2.080   1.645    0.997    6.598
1.000          0.32             213 pA      1.360   1.578   1.232    1.124    1.097
3.158          1 (specified)    674 pA      0.737   0.822   0.677    0.633    0.632
10.00          3.2              2.14 nA     0.545   0.601   0.507    0.482    0.476
31.58          10               6.75 nA     0.380   0.418   0.354    0.339    0.334
=============  ===============  ==========  ======  ======  =======  =======  ======

From the specified slope up, the delay follows the slope less steeply than the slewing lag of the decision loop, which goes as one over its square root: ten times the light shortens it by a factor of 1.87 to 1.97, against 3.16 for the lag. Below it, the delay grows faster. At a tenth of the light the comparator's kick on PD outlasts the decision. At tt (marked \*) OUT rises, falls back to 11 mV and rises twice more within 0.7 us, because each edge of the first stage pushes PD 0.5 mV back above VREF, and 0.1 fC takes 1.5 us to discharge at 67 pA. At ff PD swings by about 1 mV about VREF with a period of 0.25 us for 6 us before OUT rises, and at ss OUT dips to 1.48 V after its edge. On the schematic OUT falls back to VSS at tt and ss at this light. tests/test_ramp.py keeps these two corners as expected failures, listed as catpix:miss:dim_light_second_edge. A latch or hysteresis after the second stage would hold OUT once it has risen, and belongs to the comparator's next revision. tests/test_ramp.py also runs the schematic at three and ten times the light at tt and holds the watch after the edge to the hand value min(20 us, VREF/2 over the slope).

Study of the kick
-----------------

Each row below is the schematic netlist of one parameter file in params/study/, run at the five locked corners by the command in its last column. The delay and the VDD-step shift come from the ramp bench, the sigma from 40 fixed-seed mismatch samples of the offset bench at every corner, and the systematic offset from the same bench without mismatch. The area is the estimate of catpix/layout/rules.py; only the chosen design is drawn. The schematic has no junction areas and no wiring, so its delays lie 0.18 us to 0.22 us under the extracted ones (the last row against the sign-off run). The study ran on 2026-12-23 on the design and the benches that the sign-off run checks, with each corner's resistors and capacitors as the limits file names them. At ff, with its low capacitors, tail_14 reads 0.694 us against 0.50 us to 0.61 us at its other corners, and cascode_mim_5 0.786 us against 0.59 us to 0.73 us.

.. list-table::
   :header-rows: 1

   * - Variant
     - Delay tt (us)
     - Delay ss (us)
     - Delay ss_cold (us)
     - Delay sf_cold (us)
     - Delay ff (us)
     - Offset sigma tt (mV)
     - Offset sigma, worst (mV)
     - Supply at 1.8 V (uA)
     - Area estimate (um2)
     - Systematic offset, worst (mV)
     - kT/C noise, worst (mV)
     - VDD-step shift, worst (us)
     - Command
   * - landed
     - 1.539
     - 1.528
     - 1.437
     - 1.460
     - 1.485
     - 2.66
     - 2.70 (ss)
     - 0.599
     - 380.4
     - -0.04 (ss_cold)
     - 0.223 (ss)
     - +0.550 (sf_cold)
     - ``python -m catpix study params/study/landed.toml --samples 40 --out build/study``
   * - cascode
     - 0.877
     - 0.984
     - 0.810
     - 0.770
     - 0.747
     - 2.91
     - 2.96 (ss)
     - 0.599
     - 380.4
     - -0.03 (ss_cold)
     - 0.224 (ss)
     - +0.550 (sf_cold)
     - ``python -m catpix study params/study/cascode.toml --samples 40 --out build/study``
   * - cascode_pfet_3
     - 0.675
     - 0.753
     - 0.606
     - 0.592
     - 0.582
     - 2.27
     - 2.31 (ss)
     - 0.599
     - 414.1
     - -0.03 (ss_cold)
     - 0.168 (ss)
     - +0.173 (tt)
     - ``python -m catpix study params/study/cascode_pfet_3.toml --samples 40 --out build/study``
   * - cascode_pfet_4
     - 0.639
     - 0.711
     - 0.591
     - 0.569
     - 0.556
     - 2.27
     - 2.31 (ss)
     - 0.599
     - 425.1
     - -0.03 (ss_cold)
     - 0.144 (ss)
     - +0.049 (ff)
     - ``python -m catpix study params/study/cascode_pfet_4.toml --samples 40 --out build/study``
   * - cascode_mim_5
     - 0.675
     - 0.731
     - 0.607
     - 0.594
     - 0.786
     - 2.27
     - 2.31 (ss)
     - 0.599
     - 380.4
     - -0.03 (ss_cold)
     - 0.169 (ss)
     - +0.223 (ff)
     - ``python -m catpix study params/study/cascode_mim_5.toml --samples 40 --out build/study``
   * - cascode_mim_7
     - 0.644
     - 0.704
     - 0.591
     - 0.569
     - 0.564
     - 2.27
     - 2.31 (ss)
     - 0.599
     - 380.4
     - -0.03 (ss_cold)
     - 0.143 (ss)
     - +0.092 (ff)
     - ``python -m catpix study params/study/cascode_mim_7.toml --samples 40 --out build/study``
   * - cascode_diode_8
     - 0.916
     - 0.757
     - 0.627
     - 0.800
     - 0.776
     - 2.91
     - 2.96 (ss)
     - 0.599
     - 449.6
     - -0.03 (ss_cold)
     - 0.187 (ss)
     - +0.344 (sf_cold)
     - ``python -m catpix study params/study/cascode_diode_8.toml --samples 40 --out build/study``
   * - cascode_diode_10
     - 0.656
     - 0.715
     - 0.599
     - 0.600
     - 0.583
     - 2.91
     - 2.96 (ss)
     - 0.599
     - 546.8
     - -0.03 (ss_cold)
     - 0.158 (ss)
     - +0.182 (sf_cold)
     - ``python -m catpix study params/study/cascode_diode_10.toml --samples 40 --out build/study``
   * - loads_2x8
     - 0.542
     - 0.613
     - 0.483
     - 0.462
     - 0.456
     - 2.02
     - 2.04 (ss)
     - 0.599
     - 380.4
     - -0.08 (ss_cold)
     - 0.143 (ss)
     - +0.092 (ff)
     - ``python -m catpix study params/study/loads_2x8.toml --samples 40 --out build/study``
   * - pair_wide
     - 0.553
     - 0.624
     - 0.492
     - 0.472
     - 0.465
     - 1.80
     - 1.81 (ss)
     - 0.599
     - 406.4
     - -0.08 (ss_cold)
     - 0.138 (ss)
     - +0.225 (ff)
     - ``python -m catpix study params/study/pair_wide.toml --samples 40 --out build/study``
   * - tail_14
     - 0.565
     - 0.608
     - 0.512
     - 0.496
     - 0.694
     - 2.17
     - 2.21 (ss)
     - 0.838
     - 402.6
     - -0.03 (ss_cold)
     - 0.143 (ss)
     - +0.092 (ff)
     - ``python -m catpix study params/study/tail_14.toml --samples 40 --out build/study``
   * - chosen_tail_12
     - 0.478
     - 0.540
     - 0.425
     - 0.406
     - 0.402
     - 2.33
     - 2.36 (ss)
     - 0.718
     - 408.3
     - -0.08 (ss_cold)
     - 0.139 (ss)
     - +0.135 (ff)
     - ``python -m catpix study params/study/chosen_tail_12.toml --samples 40 --out build/study``
   * - frontend
     - 0.535
     - 0.606
     - 0.474
     - 0.454
     - 0.449
     - 2.48
     - 2.50 (ss)
     - 0.599
     - 380.4
     - -0.08 (ss_cold)
     - 0.141 (ss)
     - +0.087 (ff)
     - ``python -m catpix study params/frontend.toml --samples 40 --out build/study --workers 6``

The landed design and the cascodes alone miss the 0.95 us row. Every capacitor brings the delay under it, and beyond about 100 fF more capacitance buys little, because the first stage's own lag then sets the delay. The candidates differ in area and in the supply step. A pfet gate capacitor needs an n-well of its own tied to VSS and 1.27 um from the VDD well, which takes the block past 400 um2 by the estimate, whose term for that well no drawing checks (catpix:miss:area_pfet_capacitor). A larger photodiode gives about 1 fF per um2 and takes 70 um2 to 170 um2 more. A MiM capacitor takes no silicon area, because it lies over the comparator, but it occupies met3 and met4 there. The design uses two 5 x 5 um MiM units, about 100 fF.

The lag is set by the first stage's transconductance and the capacitance on stage1, which the gate of M6 dominates. Loads of 2 / 8 in place of 1 / 8 let M6 shrink to 0.42 / 1.68 at the same W/L as M4, which lowers the delay by 0.1 us, and lower the loads' share of the offset (the loads_2x8 row). Fingers of 1.75 um in place of 1.5 um lower the offset, from 2.37 mV to 2.24 mV by the schematic's device weights at ss, for 8.6 um2, and the previous revision used them. The sizer takes the narrowest finger that meets the plan's 2.0 mV for the pair alone, which is 1.5 um (the frontend row). A 2.25 um finger (the pair_wide row) would take the block past 400 um2 once drawn. More tail current shortens the lag (the tail_14 and chosen_tail_12 rows) at the cost of supply current, of area beyond 400 um2 by the estimate, and of the tail_tenth fault's definition, and more bias current does the same at no area, but from 90 nA makes OUT fall again after its edge with an ideal VREF (the design review, section Changes to the plan). The cascodes are 1 / 0.5 um, narrower than the plan's 1.5 / 0.5 um, which lowered the delay at ss after extraction by 0.02 us. Longer cascodes (1 / 1 to 1 / 2 um) moved M2's drain by 7 mV to 9 mV in place of 10 mV near the trip and left the delay on the schematic unchanged.

Extraction with resistance
--------------------------

The sign-off configuration extracts resistance and capacitance. Against capacitance alone, on an earlier layout of this design with the ramp bench's former fixed step (``signoff run signoff/frontend.toml --only spec`` on a copy of that commit with parasitics = "c"), offset_sigma, supply_current and area moved by less than 0.2 % and crossing_delay by up to 1.9 %. reset_settling rose from 0.003 mV to 0.008 mV to 0.005 mV to 0.130 mV, because the resistance of the photodiode's diffusion slows the reset of its far side, and ktc_noise rose by 5 % to 18 %. Every row still holds.

ktc_noise needed a change of its bench. Integrated from 1 Hz to 100 GHz on the PD port, the resistance of the photodiode's diffusion and of the wiring adds the thermal noise of its own pieces, and the figure rose from 0.15 mV to 0.47 mV to 0.58 mV, although the charge that the reset switch leaves on PD is still kT over the total capacitance. The ktc bench therefore integrates up to ten times the reset switch's bandwidth, which it finds from an AC run first. That band holds 97 % of the sampled noise, and gives 0.115 mV to 0.146 mV after extraction.

Two more benches changed with the design. The offset bench finds the trip point by bisection between VREF - 30 mV and VREF + 30 mV, in 16 halvings to 0.9 uV. The cascoded first stage made every point of the old 600-point DC sweep start a gmin stepping in ngspice's compatibility mode, so that one run took 40 s on the extracted netlist where the bisection takes 6 s. The pwm bench uses 700 pA and 1.4 nA, so that t_int stays near 90 us with the larger C_PD.

The pwm bench prints t_int (83.3 us to 103.6 us at 700 pA), the charge between the effective reset level and VREF (57.9 fC to 72.0 fC) and the dark current (0.08 pA at tt, 25.4 pA at ss, about 1 fA in the cold corners).

The benches are generated with the netlist. ``python -m catpix build`` writes them into build/benches/ from the templates in catpix/spice/templates/benches/, with VRST, VREF, the bias current and the bias diode's units taken from the parameter file, and signoff runs those copies. The copies in benches/ are committed, and signoff's rebuilt check holds them equal to the built ones, so the window in params/frontend.toml is the one that is signed off. The study renders the benches from each of its own parameter files.

Three figures of the operating point are checked against a second source at tt on the schematic, in tests/test_benches.py (run of 2026-12-23 on the working tree of this revision):

================  ===========  ===========================================================  ===========
Figure            Bench        Second source                                                Value
================  ===========  ===========================================================  ===========
dark current      0.0927 pA    operating point with PD held 2 mV below the effective         0.0919 pA
                               reset level and RST low
pedestal          1.62 mV      (Cgso VDD + W L Cox (VDD - VRST - Vth) / 2) / C_PD, with      1.59 mV
                               Cgso and Vth from an operating point and the kit's 4.148 nm
                               oxide
tail node         1.3103 V     VDD less M5's source-to-drain voltage at the same point       1.3104 V
================  ===========  ===========================================================  ===========

The pedestal is positive, with PD below VRST, because the falling gate pulls PD down through the overlap and half of the channel's charge goes to PD. The approach slope of the ramp bench is held to the two readings of its delay, since the difference of the two readings is 20 mV over the approach slope less 20 mV over the ramp's slope. With PD held through the closed reset switch (tests/cases/benches/ramp_through_switch.sp.j2) nothing couples back onto PD, and the delay after extraction at tt, 0.714 us, lies 15 % under the decision loop's coupling-free lag of 0.837 us, with Gm and C1 from the extracted netlist at balance.

Guard rings
-----------

Every device of the cell lies inside a closed tap ring tied to its supply. The pfets of the n-well sit in the L-shaped n+ ring on VDD, and the photodiode, the reset switch and the nfets share the p+ ring on VSS. A pfet capacitor would be given an n-well of its own with its n+ ring on VSS. The drawn design uses MiM capacitors, which need no well.

``python -m catpix rings`` (catpix/checks/guard_ring.py) holds a GDS to this rule, and ``make test`` runs it on the built layout as ``make rings``. The devices are sorted into regions of four kinds, and each kind must lie in a ring of its own tap and implant, tied to its own net.

===============  ===============================================  ==========================================  ===
Kind             Devices                                          Ring                                        Net
===============  ===============================================  ==========================================  ===
pfets            diffusion under psdm inside an n-well            tap under nsdm, inside the same n-well      VDD
capacitor pfets  the pfets of a well whose every pfet is a MOS    tap under nsdm, inside the same n-well      VSS
                 capacitor with source and drain on VSS and
                 its gate on another net
nfets            diffusion under nsdm outside every n-well and    tap under psdm, outside every n-well        VSS
                 outside the photodiode marker
photodiode       the photodiode marker (81/23)                    tap under psdm, outside every n-well        VSS
===============  ===============================================  ==========================================  ===

A region is enclosed when it lies inside a hole of one merged polygon of its ring's tap. Where rings are nested, the innermost hole holds the region. Every ring of the region's kind around it must pass as well, and a wrong outer ring fails the region with its fault prefixed by "outer" and is named in the ring column. A device drawn across its own ring is reported as lying over it, whatever implant the ring's tap has there. An nfet's diffusion or the photodiode that lies in or touches an n-well fails on a line of its own. A region that touches the inner edge of its ring is enclosed, because the spacing of diffusion to tap is a DRC rule. Tap shapes that meet only at a corner do not close a ring, and a gap of one grid step (5 nm) leaves it open. The devices of one kind that share a hole are reported on one line, and so are the pfets of one well that no ring holds. An nfet without a ring is reported on its own. A well of decoupling capacitors on VDD is an ordinary pfet well.

A ring's net is what its licons reach on li1, traced with KLayout's LayoutToNetlist through mcon, met1, via, met2, via2, met3, via3 and via4 to met5, and is named from the texts on li1 and met1 to met5 (purposes 5 and 16). Poly and diffusion carry no ring's net, and a ring that reaches its supply only through them fails. The devices are extracted on a second netlist through poly and diffusion, which sorts out the capacitor wells, whose pfets have source and drain on VSS and the gate on another net. MOS devices are extracted first, so the diffusion outside the gates carries the sources and drains and no channel joins them. A ring whose net carries no label fails, and so does a ring whose net carries two different labels, since that is a short. A pfet outside every n-well, an nfet inside one and diffusion that is not under exactly one of nsdm and psdm fail on lines of their own. A GDS that does not exist, is not GDSII, lacks the cell or holds no device region stops the rule with exit status 2. A failing region gives exit status 1.

Every point of a ring's tap must lie within 1 um, in x and in y, of a licon that reaches the ring's net, so a ring tied by one licon, or by licons onto li1 that reaches no net, fails. The built rings carry a licon every 0.34 um, and no point of their tap lies farther than 0.255 um from one. The 1 um reach is the project's own bound, not a rule of the kit. Ring width and the distance from a device to its ring are not checked, and a ring tied to its supply only through the well or the substrate fails as reaching no labelled net.

The built layout gives the regions below, from ``python -m catpix rings build/gds/pixel_frontend.gds`` after ``make views`` on this revision, which ends with ``0 failures in 3 regions``.

==========  ==============================  ==================================  ===  =======
Kind        Box (um)                        Ring (um)                           Net  Verdict
==========  ==============================  ==================================  ===  =======
pfets       (0.74, 0.74)-(33.83, 9.94)      (0.18, 0.18)-(34.695, 10.825)       VDD  pass
nfets       (6.955, 0.685)-(16.495, 6.685)  (0.125, 0.125)-(17.055, 7.245)      VSS  pass
photodiode  (0.685, 0.685)-(6.685, 6.685)   (0.125, 0.125)-(17.055, 7.245)      VSS  pass
==========  ==============================  ==================================  ===  =======

Three faults in signoff/frontend.toml damage a copy of the built GDS, and the rule must print the given failure on each. Signoff also runs the rule on a clean copy, which must pass.

==================  ==================================================================  ===================================
Fault               Damage (tests/faults/)                                              Printed
==================  ==================================================================  ===================================
nwell_ring_removed  the n+ tap ring's shapes are deleted (ring_removed.py)              FAIL: no n+ tap ring
p_ring_opened       a 0.29 um cut across the bottom side of the p+ ring's tap           FAIL: p+ tap ring open
                    (ring_open.py)
nwell_ring_on_vss   the n ring's licons to its VDD li1 are removed, and two licons      FAIL: ring on VSS, must be on VDD
                    on an island of li1 are strapped to the p ring (ring_vss.py)
==================  ==================================================================  ===================================

Transient noise
---------------

Four noise sources can be put into the pwm bench, each sized from .noise on the extracted netlist at tt (catpix/trnoise.py, decks in catpix/spice/templates/noise/).

=============  ===================================================  ================  ========  ========
Source         Placed as                                            Density           Step      rms
=============  ===================================================  ================  ========  ========
reset switch   a voltage in series with VRST, on during the reset   7.655 nV/rtHz     0.2 ns    382.8 uV
photocurrent   a current into PD, 2 q I_ph (at 1 nA)                17.9 fA/rtHz      0.2 us    28.3 pA
dark current   a current into PD, 2 q I_dk with I_dk 0.0831 pA      163.2 aA/rtHz     0.2 us    2.58 fA
comparator     a voltage in series with VREF, the thermal noise     160.3 nV/rtHz     0.2 us    253.4 uV
               of the comparator's own devices referred to VREF
=============  ===================================================  ================  ========  ========

Each source is a Gaussian value held for one step. ngspice 45 fills TRNOISE's Gaussian pool from the process id when it starts, so neither rndseed nor setseed repeats a TRNOISE run, and the sources are TRRANDOM type 2, which setseed repeats. A value of rms sigma held for a step ts has the one-sided density 2 sigma^2 ts, shaped by sinc^2(f ts), so a one-sided density S is given the rms sqrt(S / (2 ts)). In these benches a current source's TRRANDOM kept its first value for the whole run while the voltage sources' values changed at every step, so each noise current is a held voltage through a noiseless transconductance of 1 nS.

The densities come from .noise. The reset switch's is its thermal noise at PD with the switch closed (its channel and its series and body resistances), over the square of the transfer from VRST to PD, at low frequency. The dark current is the leakage of PD held near VRST with RST low, and the comparator's density is the thermal noise of its own MOS devices at stage1 over the square of the gain from VREF, below its pole. Each source's step is the longest of the 1-2-5 series within a quarter of the time constant of the pole that its static case reads: 182.6 MHz for the switch on C_PD and about 200 kHz for stage1. The shot sources share the comparator's step in the pwm bench. The comparator's flicker noise is left out, and it is 8.0 % of its own noise at stage1 above 1/t_int at 1 nA and 3.2 % at 10 nA.

Each source is checked on a static case of its own, with the other sources off, against a counterpart that .noise can see. The transient's rms, taken on the source's steps after a settling tenth of the record, is compared with .noise's counterpart integrated over the same band: from one over the record's length up, weighted by sinc^2(f ts). Each record is long enough for its rms to be known to 3 %, one sigma, from the counterpart's spectrum, and each case has a seed of its own. The check passes within 10 %.

============  ======================================  ======================================  ========  ==========  =========  =========  =====  =====
Case          Static circuit                          .noise counterpart                      Record    Band from   .noise     Transient  Ratio  Share
============  ======================================  ======================================  ========  ==========  =========  =========  =====  =====
reset         PD held at VRST by the closed switch    the switch's thermal generators         591 ns    1.86 MHz    125.6 uV   132.6 uV   1.056  67 %
photocurrent  switch open, PD held near VRST by a     a resistor of 2kT/(qI) whose thermal    588 us    1.87 kHz    39.93 uV   39.75 uV   0.995  94 %
              noiseless transconductance of 0.24 uS   noise current is copied into PD
dark          as above, the hold weakened to 0.02 nS  as above, for I_dk                      6.93 s    0.16 Hz     40.21 uV   40.46 uV   1.006  51 %
              so that PD sees the same noise
comparator    PD held 0.70 mV above the trip point    the thermal generators of every MOS     599 us    1.84 kHz    27.02 mV   27.80 mV   1.029  87 %
              through the closed switch, so that      device of the comparator, read at
              stage1 sits 250 mV below its level at   stage1
              the trip and the second stage is off
============  ======================================  ======================================  ========  ==========  =========  =========  =====  =====

Share is the counterpart's part of all that .noise finds at the case's node in the same band. The rest is the wiring's thermal noise at the PD port, which the transient does not carry, and the comparator's flicker noise. stage1 must be held at least six of its rms noise below the trip level, or the case is refused. With 150 mV, 3.9 of it on the schematic, the second stage followed the noise and the case read 1.233 there, where 250 mV reads 0.995 (``python -m catpix trnoise --netlist schematic --no-spread``). A test patch (tests/faults/trnoise_photocurrent_doubled.patch, applied to a copy by tests/test_trnoise.py) sizes the photocurrent's source at 4 q I. Its static case then reads 1.408 of .noise with the records above and 1.251 with the test's records of 5 %, and fails.

The pwm bench with every source on is run in two parts for each seed. The reset run resets PD from a discharged photodiode for 2 us, with the switch's source on from ten of its time constants before RST falls and the run ending five after the fall, and records PD's level and the time of RST's edge. The integration run starts from that level with RST low and ends at OUT's edge, which is timed on steps of a tenth of the spread that the model expects, over six of that spread either side of the edge of a noiseless run. The switch's source and its fine steps thus end with the reset. t_int over 40 seeds is compared with the model's reset and shot noise (equations (13), (8) and (9) of Noise in a CMOS digital pixel sensor, through the model's manual) as charges on C_reset and on the window's charge, over I_ph, with C_reset, the window's charge and I_dk from the pwm bench in sign-off. The comparison passes inside the 99 % band that the seed count allows, from the chi-squared distribution with 39 degrees of freedom.

========  =====  ==========  =========  =========  =====  ==============  =======
I_ph      Seeds  Mean t_int  rms        Model      Ratio  99 % band       Verdict
========  =====  ==========  =========  =========  =====  ==============  =======
1 nA      40     63.02 us    96.06 ns   103.9 ns   0.924  0.716 to 1.296  agrees
10 nA     40     6.567 us    10.03 ns   10.39 ns   0.965  0.716 to 1.296  agrees
========  =====  ==========  =========  =========  =====  ==============  =======

The photocurrent's shot noise is 92 % of the model's variance at both currents, so the relative spread of t_int is about 0.16 % at any light. The reset runs' level has an rms of 144.3 uV over the same 40 seeds, 0.995 of sqrt(kT/C_reset) (145.0 uV), inside the same band. Over 200 seeds (``.venv/bin/python doc/probes/reset_levels.py``) it is 130.5 uV, 0.900 of sqrt(kT/C_reset), inside the 99 % band of 200 seeds (0.872 to 1.130) and outside the 95 % band (0.902 to 1.098), and its blocks of 40 seeds read 0.755 to 0.995. The source holds the closed switch's density while the channel's resistance and its noise rise as the switch opens, so it leaves somewhat less than kT/C on PD. That shortfall is listed as catpix:miss:trnoise_reset_below_ktc. It moves the model's variance of t_int by under 2 %.

All figures of this section come from one run of ``python -m catpix trnoise`` on the extracted netlist of this revision (92 s on six cores), which writes build/trnoise/trnoise.json, and the 200 seeds from the probe above. CI runs the four static cases, the patch and a short form in tests/test_trnoise.py: the spread over seeds 1 to 10, whose 99 % band is 0.439 to 1.619, and the reset level over seeds 1 to 40.
