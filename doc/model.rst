Noise and offset model
======================

The model estimates the random noise and the fixed-pattern offset of the pixel from the equations of Noise in a CMOS digital pixel sensor (sections 3 and 4). It is coded in catpix/model. Each equation is held once as a sympy expression under the reference's number, and the numeric functions are generated from those expressions with lambdify. Equation (10) is derived at import by putting the integration time (2) into (4) to (6), and the import fails if the result is not (10) as the reference writes it. All functions take SI units and refuse a missing, garbled or out-of-range input with an error that names it (C_PD, Vrst, Vref, I_ph, I_dk, T, t_int_max, Vos).

Noise
-----

Each pixel integrates until PD reaches VREF, so the charge it collects is the same at every illumination. The photocurrent shot noise is then independent of I_ph, and the dark-current shot noise falls as I_ph rises. Past the longest integration time t_int,max the pixel stops at t_int,max, and both terms follow (11) and (12).

=============================  ========================  =====================================
Quantity                       Reference equation        Function (catpix/model/noise.py)
=============================  ========================  =====================================
integration time               (2)                       integration_time
photocurrent shot noise v_ph   (8), (11) past t_int,max  photocurrent_noise
dark-current shot noise v_dk   (9), (12) past t_int,max  dark_noise
total shot noise               (10)                      shot_noise
reset noise v_rst              (13)                      reset_noise
total noise                    (20), FPN optional        total_noise, combined
=============================  ========================  =====================================

The constants are those of CODATA 2018, k = 1.380649e-23 J/K and q = 1.602176634e-19 C. At the reference's own point (29.8 fF, 1.2 V reset, 0.9 V reference, 1 nA/cm2 over 6 x 6 um2, 300 K) the model gives the figures below, which tests/test_noise.py holds to a hand calculation within 0.1 %. The reference's Table 3 is printed beside them and not gated.

================================  ==========  ===========  ================
Figure                            Model       Plan         Table 3
================================  ==========  ===========  ================
v_rst                             0.37282 mV  0.3727 mV    0.3742 mV
v_ph                              1.27001 mV  1.2691 mV    1.2759 mV
v_dk at I_ph = 8.94 nA            0.25485 uV  0.2546 uV    0.2546 uV
v_dk at I_ph = 89.4 fA            80.592 uV   80.50 uV     80.4973 uV
================================  ==========  ===========  ================

The plan's reset and photocurrent figures are within 0.1 % of the model and are gated there too. They follow from k = 1.38e-23 J/K and q = 1.6e-19 C, not from the CODATA values that the plan names. The plan's dark-current figures are the reference's own, and the one at 89.4 fA is 0.117 % from the model, so they are printed and not gated. Table 3's figures do not follow from its stated inputs with any rounding of the constants (v_rst would need C_PD near 29.57 fF, and v_ph near 29.5 fF).

.. figure:: figures/noise_illumination.png

   Reset, shot and total noise against photocurrent at the reference's point, the reference's Fig. 3 redrawn by ``python -m catpix plot``. The illumination axis uses the responsivity of Table 1, 9.414 fA per lux. The dashed lines stop the integration at 33 ms, one frame at 30 frames/s, which is an example and not a figure of the reference.

.. figure:: figures/noise_cpd.png

   Total noise against C_PD for four reference voltages at 10^4 lux, the reference's Fig. 4 redrawn by ``python -m catpix plot``. A larger C_PD and a smaller swing Vrst - Vref both lower the noise.

Offset and time error
---------------------

An input offset Vos moves the crossing, so the integration time becomes (14) and its error (15), Vos C_PD / I_ph. The relative error Vos / (Vrst - Vref) is the same at every illumination, 1 % for the 3 mV of Table 1 over 0.3 V, which tests/test_offset.py holds at both rows of that table.

The offset follows (19), with threshold terms after Pelgrom (18) for the input pair and the load pair. The load pair's terms are weighted by gm3 / gm1. offset_sigma adds independent pair differences in power, and its form is derived from (19) with sympy, so the two cannot disagree.

============================  ==================  ======================================
Quantity                      Reference equation  Function (catpix/model/offset.py)
============================  ==================  ======================================
integration time with offset  (14)                integration_time_with_offset
time error                    (15)                time_error
threshold sigma of a pair     (18)                threshold_sigma_mv
offset of one comparator      (19)                offset
offset sigma                  (19), in power      offset_sigma
============================  ==================  ======================================

Threshold mismatch
------------------

A_VT of nfet_01v8 and pfet_01v8 is fitted from ngspice mismatch runs of single pairs by ``python -m catpix fit`` (catpix/model/pelgrom.py). Each side of a pair is held by a high-gain loop at the same drain current per unit with its drain at half the supply, at 10 nA and at 10 uA per square. The two gate differences give the threshold difference and the current factor's relative difference, because the current factor's share grows with I/gm. The drain is held because a diode-connected pair lets the drain follow the gate, and drain-induced barrier lowering then hides part of the threshold difference at short channels.

Every size takes seeds 1 to 40 at tt, one ngspice run a seed. The kit draws one value per instance, so every size sees the same 40 draws, and the sample sigma of these seeds lies 21 % above the kit's expression at every size. The bench also prints the threshold shift that the kit drew for each instance (delvto). The reach is the slope of the measured threshold difference on the drawn shift, and the fitted A_VT is the reach times the kit's expression. It carries none of the draws' own scatter.

The kit's expression is read from the kit's model files under PDK_ROOT: sw_mm_vth0 / sqrt(W L) per device, 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, so 4.746 and 8.282 mV um for a pair. The nfet term is multiplied by (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999), which is 1.22 at 1 / 8 and 1.55 at 0.42 / 20 (W and L in um). The pfet term has no such factor.

.. include:: avt_fit.rst

Sample and Kit are A_VT in mV um from the sample sigma and from the kit's expression, and Fitted is the reach times the kit's. The table is catpix/model/avt_fit.toml, written by ``python -m catpix fit`` (520 runs in 4 min on 8 cores).

Over the five sizes of each device type the reach is 0.986 to 0.994, so the law is A_VT = 0.9918 x 4.746 mV um x g(W, L) for nfet_01v8 and 0.9917 x 8.282 mV um for pfet_01v8, with g the nfet factor above. The law holds for W from 0.42 um to 10 um and L from 0.5 um to 20 um, and pelgrom.a_vt refuses a size outside that range. At L = 0.15 um only 93 % of the pfet's drawn shift reaches the gate (nfet 98.6 %), so the shortest channel stands beside the law. The ratio of the sample A_VT to the kit's is 1.199 to 1.209 over the law's sizes, which holds the nfet geometry factor at every size.

The current factor that the runs show follows the threshold, because the mobility in the kit's model depends on the threshold. What remains of its own is at most 0.014 % (sigma), against the 0.24 % that a process with A_beta = 1 % um would show on the largest pair here.

A 3 / 3 pfet pair has a sigma 1.4165 times that of a 6 / 3 pair, against the root of the areas, 1.4142. The 6 / 3 pair drawn as two 3 / 3 units a side has a sample sigma 0.834 times that of the whole one, because its four instances draw other values. Its own draws lie 0.7 % above the kit's sigma where the whole pair's lie 21 % above, and its fitted sigma is 1.0006 times the whole one's.

.. figure:: figures/avt_width.png

   Fitted, sampled and kit A_VT of each size against W, drawn by ``python -m catpix plot`` from the committed table.

The fit checks itself, and ``python -m catpix fit`` fails without writing a table when any check fails. At every size the sample A_VT over the kit's must lie in the 99.9 % band of a sigma from 40 draws (0.646 to 1.384). At the law's sizes the reach must lie within 5 % of 1, and the ratios to the kit's expression must spread by at most 3 % over a device type. One unit a side must keep every sample within 5 % of the kit's sigma from the reach line. The current factor's own sigma must stay under 0.05 %, and the two area ratios above must hold within 3 %. CI runs the short form, ``python -m catpix fit --short`` (nfet 0.42 / 20 and 7 / 1, pfet 3 / 3 and 6 / 3 and the split pair, with the same seeds), and tests/test_pelgrom.py holds its figures to the committed table.

Noise budget of the front end
-----------------------------

``python -m catpix model`` runs the pwm bench on the extracted netlist at every locked corner and prints the noise budget of the built front end. The kT/C noise takes C_PD near the reset level. The shot noise takes the charge from the effective reset level (VRST less the pedestal) down to VREF, divided by that swing, and the dark current is the bench's own dark run. ``python -m catpix model --point FILE`` prints the budget of a point of the model's own inputs (tests/cases/model/reference.toml holds the reference's).

=======  ======  ==========  ===========  =========  =========  ========  ========
Corner   T (C)   C_reset     C_window     Swing      I_dk       v_rst     v_ph
=======  ======  ==========  ===========  =========  =========  ========  ========
tt       27      197.20 fF   209.12 fF    297.96 mV  0.083 pA   0.145 mV  0.478 mV
ss       85      223.37 fF   232.69 fF    298.56 mV  25.4 pA    0.149 mV  0.453 mV
ss_cold  -40     217.45 fF   233.47 fF    298.60 mV  0.0010 pA  0.122 mV  0.453 mV
sf_cold  -40     203.06 fF   218.16 fF    298.34 mV  0.0011 pA  0.126 mV  0.468 mV
ff       -40     170.74 fF   187.00 fF    297.78 mV  0.0009 pA  0.137 mV  0.505 mV
=======  ======  ==========  ===========  =========  =========  ========  ========

The total noise of (20), without FPN, with t_int,max = 33 ms (one frame at 30 frames/s, an example), is below in mV. An asterisk marks a photocurrent whose integration passes t_int,max.

=======  =======  ======  ======  ======  ======
Corner   1 pA     10 pA   100 pA  1 nA    10 nA
=======  =======  ======  ======  ======  ======
tt       0.392 *  0.501   0.500   0.499   0.499
ss       1.622 *  0.867   0.529   0.483   0.478
ss_cold  0.336 *  0.469   0.469   0.469   0.469
sf_cold  0.358 *  0.485   0.485   0.485   0.485
ff       0.414 *  0.524   0.523   0.523   0.523
=======  =======  ======  ======  ======  ======

Both tables come from one run of ``python -m catpix model`` on the extracted netlist of params/frontend.toml as the sizer chose it, with each corner's resistors and capacitors as the limits file names them (high at ss, ss_cold and sf_cold, low at ff). The photocurrent shot noise dominates everywhere but at ss, where the diode's 25 pA of dark current leads up to 100 pA. Equation (2) counts only I_ph as the current that discharges PD, so where the dark current is above 10 % of I_ph (ss up to 100 pA) the pixel fires sooner than the model says and v_dk is overstated, and the command names those entries. The figures of both tables are not read back by any test. What the tests compare is listed under Checks of the model below. In that run v_rst at tt is 0.145 mV, and the ktc bench on the same netlist gave 0.148 mV in sign-off (test_extracted_reset_noise_against_ktc_bench).

Sizer
-----

``python -m catpix size`` sizes the comparator for the targets in params/size/targets.toml and writes params/frontend.toml, the schematic netlist and the benches through the generator, so the block that make builds and signoff judges is the sizer's. It starts from params/size/reference.toml and keeps every size that it does not choose. It prints the chosen sizes, every budget beside its limit, the device weights and each choice it tried. The budgets are taken in the order of the plan, the offset first, then the delay, then the current:

=====================  ==========================================  ======================================
Choice                 Budget that it meets                        Figure
=====================  ==========================================  ======================================
input pair finger      pair sigma at most 2.0 mV                   (18) with the fitted A_VT at the finger
load width (M6 too)    whole offset sigma at most 2.4 mV           device weights of the sized netlist
bias current           crossing delay at most 0.7 us               decision loop with the fitted C1, Cc, q2
=====================  ==========================================  ======================================

Each choice takes the first value of its list in the target file that meets its budget. M6 takes the narrowest width and the W/L of M4, on the 5 nm grid. The chosen design must then hold the supply current at tt (1.8 V) to 1.0 uA, the tail's and the input pair's drain-source voltage over their saturation voltage at balance at sf_cold (1.62 V) to 50 mV, C_PD to 30 fF at every corner, the area estimate of catpix/layout/rules.py to 400 um2 and the delay at the largest bias of the list above zero. A target file whose pair needs more area than the budget allows is refused before any simulation, and every other budget that no choice meets stops the sizer with the budget's name and its best figure. A target may not be looser than its locked row.

A device weight is the shift of the trip point for 1 mV in series with the gates of that device. The weights deck (catpix/spice/templates/size/weights.sp.j2) finds the trip point by bisection, as the offset bench does, once with every source at 0 V and once with each device's source at 1 mV. Its resolution is 1 uV, so the weights are known to 0.001. Each device's threshold sigma is the fitted pair A_VT at its finger size over the root of 2 and of its gate area, and the offset's sigma adds the weighted sigmas in power. The inverter's devices lie outside the fitted law (L of 0.15 um) and are left out, which the sizer allows only while their weight is under 0.01. The current-factor terms of (19) are left out, because the fit finds the current factor's own mismatch under 0.05 %.

The delay budget uses the decision loop of catpix/model/loop.py. ``python -m catpix size --fit`` fits its C1 and Cc at every locked corner on the extracted netlist of the reference, from the ramp bench with 0, 0.1 and 0.2 fF added from PD to stage1, each run at its own stage1 swing from the ramp transient and with the systematic offset over the slope taken off. It writes catpix/model/loop_fit.toml. For a candidate, the sizer scales the fitted C1 and Cc by the candidate's own C1 and M2 gate-to-source capacitance at balance against the reference's, both on the schematic, takes Gm from the candidate's gm2 and C_PD with the change of M2's gate capacitance, and subtracts the candidate's systematic offset over the slope. The ramp bench on each candidate's schematic at every corner shows whether OUT falls again after its edge, and no higher bias is tried once it does.

The loop alone cannot follow the bias current, because the second stage's own transition is part of the delay. The delay is therefore the loop's fire time plus a charge q2 over the second stage's current, less the systematic offset over the slope. The fit runs the ramp bench at the reference's 80 nA with the three couplings and at 100 nA without one, and fits C1, Cc and q2 to those four delays. Above about 100 nA OUT falls again after its edge, and the first edge no longer follows the loop, so the second bias stays close. The fit of params/size/reference.toml, the design before the sizer with 1.75 um fingers:

=======  =========  =============  ========  =======  ==========
Corner   C1 fitted  C1 at balance  Cc        q2       Worst miss
=======  =========  =============  ========  =======  ==========
tt       3.66 fF    7.71 fF        0.000 fF  35.7 fC  0.04 %
ss       3.69 fF    7.86 fF        0.000 fF  41.4 fC  0.15 %
ss_cold  3.22 fF    7.95 fF        0.013 fF  34.1 fC  0.03 %
sf_cold  3.60 fF    7.79 fF        0.000 fF  30.6 fC  0.05 %
ff       3.60 fF    7.60 fF        0.040 fF  29.9 fC  0.04 %
=======  =========  =============  ========  =======  ==========

C1 at balance is the extracted netlist's, from its operating point with PD at VREF. The fitted C1 is about half of it, because stage1 already rises before PD crosses VREF, and Cc comes out near zero, because the cascodes leave a kick of the other sense (PD falls 1 % to 2 % faster over its last 20 mV). The worst miss is the largest difference of the fitted model from its own four runs.

For params/size/targets.toml the sizer narrows the pair's fingers to 1.5 um (1.936 mV by (18), 18 um2 a side), keeps the loads at 2 / 8 (the whole offset 2.30 mV to 2.37 mV, with 1.5 um loads at 2.46 mV) and keeps 80 nA of bias. At 90 nA OUT falls again after its edge on the schematic with an ideal VREF at ff, so the delay budget of 0.7 us is out of reach, which the target file states with its reason, and the sizer prints the delay at tt (0.754 us) and ss (0.840 us) as unmet. The design review gives the attempts to reach it (section Changes to the plan). Its loads' share of the offset is 1.24 mV to 1.36 mV, since their weight is 0.97 to 1.06.

The table below sets the sizer's prediction for the chosen block beside the measured figure. The extracted offset is sign-off's 40 samples, which read 15 % to 16 % under the prediction, and 200 samples of the same netlist (doc/offset_estimate.rst) give 2.20 mV to 2.28 mV, 3 % to 6 % under it. The second table is the check of the delay model at bias currents that the fit did not see, on the product's extracted netlist.

.. include:: sizing.rst

Checks of the model
-------------------

Each figure below is compared by a pytest case in tests/. Where the comparison is with a hand calculation, the test writes it out from the inputs without the model's own functions. Cases marked extracted run in ``make pytest-extracted``, after ``make signoff``, and read the extracted netlist and the bench runs that signoff made. A figure that is not listed is not compared with anything, and the reference's Table 3 and Table 1 delays are printed beside the figures and not gated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Band
     - Test
   * - v_rst, v_ph and v_dk (at 8.94 nA and 89.4 fA) at the reference's point
     - a hand calculation, and the plan's 0.3727 mV and 1.2691 mV for v_rst and v_ph
     - 0.1 %
     - test_noise.py, test_reset_noise_at_the_reference_point, test_photocurrent_noise_at_the_reference_point, test_dark_noise_at_the_reference_point
   * - v_ph, v_dk, total shot noise and total noise past t_int,max (0.1 pA against 33 ms)
     - a hand calculation of (11) and (12)
     - 1e-9
     - test_noise.py, test_past_the_cap
   * - t_int, v_ph, v_dk, total shot noise, v_rst and total noise with FPN at a point of the project's own (80 fF, 0.5 V to 0.2 V, 0.3 nA, 20 pA, 358 K)
     - a hand calculation
     - 1e-9
     - test_noise.py, test_own_point
   * - equations (8) to (11) as derived at import
     - the forms that the reference writes
     - exact (sympy)
     - test_noise.py, test_derived_forms_are_the_reference_forms, test_equation_11_in_the_reference_form
   * - threshold sigma (18) of a 6 / 3 pfet pair
     - 8.2816 mV um over the root of 18 um2
     - 0.01 %
     - test_offset.py, test_pfet_pair_of_the_first_sizes
   * - offset (19) of one comparator, each term alone and all together
     - a hand calculation
     - 1e-9
     - test_offset.py, test_offset_of_one_comparator
   * - offset_sigma
     - the root of the sum of squares by hand (1e-9), and the spread of 20000 seeded draws of (19) (2 %)
     - 1e-9, 2 %
     - test_offset.py, test_offset_sigma_of_the_first_schematic_run, test_offset_sigma_of_the_beta_terms, test_offset_sigma_is_the_spread_of_equation_19
   * - time error (15)
     - (14) less (2), in sympy and at 9.4 pA (1e-9), and 1 % of t_int at both rows of Table 1 (0.1 %)
     - 1e-9, 0.1 %
     - test_offset.py, test_time_error_is_equation_14_less_equation_2, test_table_1
   * - the kit's A_VT constants and the nfet geometry factor
     - the plan's 3.356 and 5.856 mV um, the pair's 4.746 and 8.282 mV um (0.1 %), and the plan's expression of g(W, L) at five sizes (1e-9)
     - 1e-6, 0.1 %, 1e-9
     - test_pelgrom.py, test_kit_constants_are_the_hand_figures, test_nfet_geometry_factor_is_the_hand_expression
   * - a size's sigma, sample and kit A_VT, reach, fitted A_VT and current-factor sigmas
     - a hand calculation from four made-up samples
     - 1e-6
     - test_pelgrom.py, test_summary_against_a_hand_calculation
   * - the 99.9 % band of a sample sigma
     - Wilson and Hilferty's form at 40 samples (1 %), and the closed forms of chi-square at 2 and 3 samples (1e-6, 1e-9)
     - 1 %, 1e-6, 1e-9
     - test_pelgrom.py, test_sample_band_against_wilson_hilferty, test_sample_band_of_two_samples_from_the_normal_quantile, test_sample_band_of_three_samples_in_closed_form
   * - the law's reach
     - the mean reach of the law's sizes by hand
     - 1e-12
     - test_pelgrom.py, test_law_is_the_mean_reach_of_the_laws_sizes
   * - sigma, sample, kit and fitted A_VT and reach of the short fit
     - the committed table, a second simulation with the same seeds
     - 1e-5
     - test_pelgrom.py, test_short_fit_reproduces_the_committed_table
   * - sample A_VT of nfet 0.42 / 20 over 7 / 1, sigma of a 3 / 3 pfet over 6 / 3, fitted sigma of the split pair over the whole one (short fit)
     - the ratio of the kit's geometry factors, the root of 2, and 1
     - 3 %
     - test_pelgrom.py, test_short_fit_holds_the_geometry_factor_and_the_areas
   * - pelgrom.a_vt at the product's pair finger (pfet 1.75 / 3) and load (nfet 2 / 8)
     - the law's hand form from the committed reach
     - 1e-5
     - test_pelgrom.py, test_committed_law_at_the_products_pair_and_load
   * - the budget's window (effective reset level, C_reset, C_window, I_dk)
     - a hand calculation from the pwm figures, made-up ones and those of the extracted netlist at every locked corner
     - 1e-12
     - test_budget.py, test_window_of_the_product, test_extracted_budget_against_hand_calculation (extracted)
   * - t_int, v_rst, v_ph, v_dk, v_tot and the cap of each line of the budget
     - a hand calculation of (2), (8), (9), (11), (12), (13) and (20), on a made-up window and on the extracted netlist's window at every locked corner
     - 1e-9
     - test_budget.py, test_lines_without_cap, test_lines_with_fixed_pattern_noise, test_cap_at_one_frame, test_capped_terms_by_hand, test_extracted_budget_against_hand_calculation (extracted)
   * - the printed v_rst and v_ph columns and v_tot and v_dk rows, with C_reset and C_window 150 fF and 250 fF
     - a hand calculation
     - 0.06 uV
     - test_budget.py, test_printed_noise_takes_each_capacitance_where_it_belongs
   * - v_rst at tt on the extracted netlist
     - the ktc bench's sampled noise
     - 20 %
     - test_budget.py, test_extracted_reset_noise_against_ktc_bench (extracted)
   * - the pwm bench's C_PD near the reset level, window charge, dark current and pedestal at tt
     - the ktc bench's kT/C (20 %), t_int times I_ph (20 %), the dark current of PD held 2 mV below its reset level (20 %), and a hand charge-injection estimate (30 %)
     - 20 %, 30 %
     - test_benches.py, test_ktc_against_reset_capacitance, test_tint_against_window_charge, test_dark_current_against_held_pd, test_pedestal_against_charge_injection
   * - the decision loop's time and its two limits (catpix/model/loop.py)
     - the coupling-free lag (1e-9) and the stall plus tau (0.1 %) in closed form
     - 1e-9, 0.1 %
     - test_loop.py, test_without_coupling_the_loop_is_the_slewing_lag, test_with_strong_coupling_the_loop_is_the_stall_plus_tau
   * - PD's gain from VDD (loop.supply_gain)
     - a hand calculation with unequal sides and body effect (1e-12), and the ramp bench's PD step for a 10 mV VDD step on the extracted netlist at tt, with the pair's operating point (30 %, and the shift to 30 % of PD's step over the slope)
     - 1e-12, 30 %
     - test_loop.py, test_supply_gain_of_unequal_sides_with_body_effect, test_benches.py, test_vdd_step_against_hand_calculation (extracted)
   * - the coupling-free loop with PD held through the closed switch
     - the delay of the ramp through the switch on the extracted netlist at tt
     - 30 %
     - test_benches.py, test_held_delay_against_coupling_free_loop (extracted)
   * - the sizer's delay estimate (loop, fitted C1, Cc and q2)
     - sign-off's ramp bench on the extracted netlist at ss and ff
     - 20 %
     - test_sizing.py, test_delay_estimate_against_extracted_ramp (extracted)
   * - the sizer's offset sigma from the device weights
     - 40 fixed-seed samples of the schematic at tt and at the worst predicted corner, and sign-off's 40 samples of the extracted netlist there
     - 30 %
     - test_sizing.py, test_mc_agreement_on_the_schematic, test_mc_agreement_on_the_extracted_netlist (extracted)
   * - the device weights of M1 to M4
     - +1 and -1 for M1 and M2 (a source on VREF or on PD, 0.001), and gm4 / gm2 at balance for the loads (10 %)
     - 0.001, 10 %
     - test_sizing.py, test_load_weight_against_transconductance_ratio
   * - the loop's fit of C1, Cc and q2
     - the values behind four made-up delays, and the model of one point by hand
     - 1 %, 1e-12
     - test_size.py, test_the_fit_recovers_c1_cc_and_q2, test_the_model_of_a_point_by_hand
   * - the sizer's choice and its binding budgets
     - params/frontend.toml, and a narrower pair or a lower bias that misses the budget, with target files where the offset and where the delay binds
     - exact
     - test_sizing.py, test_product_is_the_sizers_choice, test_choice_binds

Two comparisons fail and are kept as strict expected failures. The decision loop with its coupling taken from the node movements gives 1.09 us against the ramp bench's 0.67 us (extracted, tt), 61 % apart (catpix:miss:dr19_loop_against_ramp), which is why the sizer fits its C1 and Cc. The two-slope C_PD lies 7 % to 17 % from kT over the noise squared on the schematic at tt and ss and on the extracted netlist at ss, against 5 % (catpix:miss:dr4_cpd_against_noise).

Commands
--------

======================================  ==============================================================
Command                                 Result
======================================  ==============================================================
``python -m catpix model``              noise budget of the built front end at every locked corner
``python -m catpix model --point F``    noise budget at the model point in file F
``python -m catpix fit``                the A_VT fit, written to catpix/model/avt_fit.toml
``python -m catpix fit --short``        the fit's short form, written to build/fit/avt_fit_short.toml
``python -m catpix plot``               the figures in doc/figures and the table doc/avt_fit.rst
``python -m catpix size``               the sizer's choice, written to params/frontend.toml
``python -m catpix size --fit``         the decision loop's fit, written to catpix/model/loop_fit.toml
``python -m catpix size --compare``     the sizer's prediction against the benches, doc/sizing.rst
======================================  ==============================================================

``fit``, ``model`` and ``size`` take ``--kit`` (default sky130A, under PDK_ROOT) and ``--workers``. ``size --fit`` needs build/netlist and build/extracted made from the reference, which ``make PARAMS=params/size/reference.toml extract`` leaves, and ``size --compare`` reads the sizer's build/size/sizing.json and the runs of ``make signoff``.
