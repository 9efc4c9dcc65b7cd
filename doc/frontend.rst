Pixel front end
===============

The front end converts light into a pulse width. The photodiode cathode PD is reset to VRST while RST is high. When RST falls, the photocurrent discharges PD, and the comparator raises OUT when PD crosses VREF. The time from the fall of RST to the rise of OUT is the integration time, t_int = (Vrst - Vref) C_PD / I_ph.

The comparator has two stages. A pfet input pair (M1 on VREF, M2 on PD) with a tail of ten pfet units works into an nfet mirror (M3 diode-connected on the M1 side, M4 on the M2 side). The second stage M6 has the W/L of M4 and carries the current of M7, five pfet units, so it trips where the first stage balances. An inverter (M8, M9) drives OUT. Every mirror counts units of one 0.42 / 4 pfet, and the bias diode that the array shares is two such units fed with 80 nA.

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

The sizes are the first sizes of the plan, read from params/frontend.toml.

======  ===============================  =====================================================
Device  Kit device                       Size (W / L in um)
======  ===============================  =====================================================
D1      sky130_fd_pr__diode_pw2nd_05v5   6 x 6 drawn, anode VSS, cathode PD
MR      sky130_fd_pr__nfet_01v8          0.42 / 0.15, VRST to PD
M1      sky130_fd_pr__pfet_01v8          two units of 3 / 3, each drawn as two 1.5 / 3 fingers
M2      sky130_fd_pr__pfet_01v8          as M1
MD      sky130_fd_pr__pfet_01v8          1.5 / 3, one end dummy at each end of the pair row
M3, M4  sky130_fd_pr__nfet_01v8          1 / 8
M5      sky130_fd_pr__pfet_01v8          ten units of 0.42 / 4
M6      sky130_fd_pr__nfet_01v8          0.42 / 3.36
M7      sky130_fd_pr__pfet_01v8          five units of 0.42 / 4
M8, M9  nfet_01v8, pfet_01v8             0.42 / 0.15
======  ===============================  =====================================================

Layout
------

The cell is 34.57 um by 11.005 um, 380.44 um2. The upper band is an n-well with the input-pair row, drawn as dummy, A, B, B, A, dummy, where each unit's two fingers share their drain so that every unit and the row itself end on the tail. The dummies' sources and drains are on the tail and their gates on VDD. The lower band holds the photodiode in the bottom left corner with the reset switch beside it, and the nfets, in one p+ ring tied to VSS. The n-well continues down at the right, with the tail and second-load units under one bias gate and the inverter pfet, inside one L-shaped n+ ring tied to VDD. M3 and M4 are stacked under one gate. Routing uses li1, met1 and met2, and leaves met3 and above to the array. No metal lies on the photodiode.

Operating point
---------------

At 1.8 V the front end draws 0.40 uA with PD above VREF and 0.60 uA with PD below it, where the second stage conducts. The tail node sits at 1.24 V to 1.44 V over the five corners at 1.8 V. At sf_cold and 1.62 V the tail device keeps 0.213 V across it, against a saturation voltage of about 0.1 V. The falling edge of RST leaves a pedestal of 2.97 mV to 5.04 mV, and C_PD near the reset level is 73.6 fF to 94.4 fF. These figures are from the supply and pwm benches in the sign-off run named below, except the headroom at 1.62 V, which is from the supply bench run at each corner's own supply with catpix.spice.runner on the schematic.

Specification
-------------

Every row is judged on the extracted netlist at tt (1.8 V, 27 C), ss (1.62 V, 85 C), ss_cold (1.62 V, -40 C), sf_cold (sf, 1.62 V, -40 C) and ff (1.98 V, -40 C), the offset over 40 mismatch samples at each. The figures are from ``signoff run signoff/frontend.toml`` (signoff 1.6c) on 2026-12-22, the run that CI repeats on every commit.

==============  ==================  =============  ================  ======
Row             Limit               Worst          Range             Status
==============  ==================  =============  ================  ======
offset_sigma    at most 3 mV        2.424 mV, ss   2.321 to 2.424    met
supply_current  at most 2 uA        0.600 uA, ss   0.596 to 0.600    met
crossing_delay  at most 0.95 us     1.744 us, ss   1.476 to 1.744    missed
ktc_noise       at most 0.5 mV rms  0.222 mV, ss   0.182 to 0.222    met
area            at most 400 um2     380.44 um2     one value         met
reset_settling  at most 1 mV        0.0074 mV, ff  0.0021 to 0.0074 met
==============  ==================  =============  ================  ======

The crossing delay is measured with PD floating and discharged by a photocurrent set to 0.3 V per 95 us near VREF, as in the pixel. As PD nears VREF, the first-stage output rises and its gate-drain overlap with M2 pushes PD back up, so PD slows from 3.16 mV/us to about 2.7 mV/us over its last 20 mV and the crossing is late by roughly the kicked charge divided by I_ph. The schematic gives 1.05 us to 1.22 us, and extraction adds 0.6 fF of wiring between PD and the first-stage output. The miss stands on the open-item list. With PD held through the closed reset switch, the schematic gives 0.48 us to 0.60 us, which is how the plan's 0.51 us to 0.63 us were obtained.

The pwm bench also prints t_int (97.1 us to 113.9 us at 280 pA), the charge between the effective reset level and VREF (26.4 fC to 31.0 fC) and the dark current (0.08 pA at tt, 25.5 pA at ss, about 1 fA in the cold corners).
