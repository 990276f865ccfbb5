Design review
=============

Each finding of a review of the plan is kept here with its failing case, its severity, the fix
taken or the reason for none, and the test, run or pending row that covers it. A row whose part is
not built yet names the rule that the part must follow and the pending row that stands until then.

Review of the architecture (R1 to R11)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - R1
     - The input was DC-coupled, so a 50 ohm port held the M1 gate near ground in every bench with
       ports, while a bench without ports showed a normal current.
     - high
     - Cin blocks DC inside lna_core, and Rb1 feeds the gate side. The bias bench keeps both ports
       attached and prints the M1 gate voltage.
     - ``tests/test_benches.py::test_sp_runs_at_bias_operating_point`` (idd_ma of sp and bias within
       1% at tt); bias in ``signoff run``.
   * - R2
     - ngspice refers the ``.sp`` noise figure to the circuit temperature, so a failing NF at 85 C
       can read as passing.
     - high
     - The tool scales every noise term but the source's by T / 290 (``refer_to_290``). The
       comparison and the noise bench take NF from ``.noise`` with noiseless 50 ohm terminations
       and the same line, referred to 290 K.
     - ``tests/test_equations.py::test_attenuator_at_three_temperatures`` (2.56, 3.09 and 3.49 dB
       within 0.05 dB); ``tests/test_idealised.py::test_noise_referral_on_an_attenuator`` (the
       comparison's method in ngspice at -40, 27 and 85 C within 0.01 dB of the hand calculation);
       the comparison at ss_hot and ff_hot (85 C); ``tests/test_measurements.py::test_noise_bench_takes_the_comparisons_method``;
       nf in ``signoff run`` (2.66 dB at ss_hot).
   * - R3
     - Eq. 20 lacks the Miller factor of Eq. 24 and overstates the gain by about 10 dB.
     - high
     - The tool takes the gain from the transfer of Eq. 24, with Cgs1,eff from the input stage
       solved with Cgd across it (row D2).
     - ``tests/test_equations.py::test_gain_against_nodal_solve`` (equal to a nodal solve of Fig. 4
       written in the test, where Eq. 20 as printed is 11 dB high), ``test_gain_against_ngspice``
       (the same linear elements in ngspice, within 0.05 dB) and
       ``test_miller_gain_is_eq20_without_miller``.
   * - R4
     - The load tank was taken as the load, so a 50 ohm port behind the match got 6 dB less and S21
       fell short of the 19 dB target.
     - high
     - The design order has its own load-tank step, which sizes L3, C3 and Cm for the gain into
       50 ohm through the tapped match.
     - ``tests/test_equations.py::test_matched_load_is_6_02_db_under_tank_power``; s21 at the four
       corners in ``signoff run`` (16.51 dB at ss_hot on the tool's record).
   * - R5
     - The equations treat Lg and Ls as lossless while the benches use Q = 11, so the NF bound of
       the comparison test fails on a clean design.
     - high
     - The benches use the stated Q = 11 spirals, and the tool carries the series loss of Lg and Ls
       in the source transformation, in R_in and as its own NF term.
     - ``tests/test_models.py`` (Q within 2% at 5.4 GHz);
       ``tests/test_equations.py::test_quality_near_infinity_removes_loss_terms`` and
       ``test_quality_11_costs_noise``; ``tests/test_compare.py`` at Q = 11 and Q = 1e6.
   * - R6
     - signoff simulates RF transistors finger by finger, so an input sized on a single many-finger
       instance resonates low.
     - high
     - The record keeps finger width and count, and the first cut was tuned in single-finger form.
       The same record as single 40- and 18-finger instances gives S11 of -5.5 dB at tt
       (``signoff sim signoff/lna.toml sp --schematic``), which reproduces the case.
     - s11 in ``signoff run`` on the extracted netlist;
       ``tests/test_device.py::test_m1_gate_capacitance_in_extracted_form`` (the tool's Cgs + Cgd
       of M1, 78.4 fF, against 79.9 fF from ``.ac`` on the extracted fingers of the tool's record at
       tt). The case of a single many-finger instance is a listed miss (row C1 below).
   * - R7
     - The kit's bondpad is empty, so no bench had any pad capacitance.
     - medium
     - ``models/pad.lib`` states 50 fF in series with 30 ohm, placed before Lg in every bench, and
       the tool's source transformation puts the pad before Lg and Cin after it.
     - ``tests/test_models.py::test_pad_capacitance_and_loss``;
       ``tests/test_equations.py::test_extended_transformation_against_nodal_solve``.
   * - R8
     - Spec faults patched the record without a build, so the GDS and the extracted netlist kept
       the clean sizes.
     - medium
     - The record is the only source of sizes for the netlist, the devices and the placement
       (``make sizes``), and the spec faults patch the record with ``build = "make netlist
       layout"``.
     - faults m1_half_width_gain (caught by s21, 14.6 dB at ss_hot) and mirror_ratio (caught by
       idd, 9.03 mA at ff_hot) in ``signoff run``, with LVS clean in their copies.
   * - R9
     - A lowered mirror ratio and a halved M1 with its reference both escape their rows.
     - medium
     - mirror_ratio raises the copy ratio by half (M3 at 1.33 um a finger), and m1_half_width
       leaves the reference alone. ``make size`` prints both faults' predicted figures with their
       catch margins.
     - ``tests/test_design.py::test_mirror_ratio_fault_is_predicted_past_the_current_limit`` and
       ``test_half_width_fault_is_predicted_past_the_noise_limit`` (the half-width fault's NF is
       predicted past 3.0 dB at ss_hot); the fault is caught in sign-off by s21.
   * - R10
     - The supply-current budget had about 1% margin at ff_hot.
     - medium
     - The tool's record draws 7.15 mA at ff_hot after extraction (``signoff run``), and the bias
       bench prints both copy ratios. The tool predicts the current at all four corners from the
       kit's Id surface and the spirals' DC drop (row M1 below says why not from the fitted lambda).
     - idd at the four corners and idd_mc in ``signoff run``;
       ``tests/test_benches.py::test_copy_ratios_against_device_currents``;
       ``tests/test_design.py::test_current_against_ngspice`` at tt and ff_hot, within 3%.
   * - R11
     - An IIP3 check on the FFT alone misses an error in the available-power conversion.
     - medium
     - The two-tone measurement is checked through its own source card, control lines and post
       script on a cubic B-source of known IIP3; the ip3 bench is generated from the same module.
     - ``tests/test_two_tone.py`` (4.27 dBm against 4.26 dBm, and the EMF's power taken as the
       available power 6 dB off); ``tests/test_measurements.py::test_ip3_bench_is_the_generated_one``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - S1
     - Nothing checks that the signed-off sizes are the tool's own. A record edited by hand until
       sign-off passes would stand while ``make size`` gives other sizes.
     - high
     - The committed record is written by ``make size``. pytest runs the default sizing into a
       scratch folder and fails unless it equals the committed record, so a correction can go only
       into the equations or the stated inputs.
     - ``tests/test_design.py::test_committed_record_is_the_tools``.
   * - S2
     - L1 and L3 share VDD, and with no decoupling a 1 nH supply lead feeds the load tank's
       circulating current back into the interstage.
     - high
     - Cdec (8 units of 30 um square, 10.8 pF) inside lna_core. Every bench feeds the supply and
       its return through stated 1 nH leads from the record. With Cdec removed, S21 falls from
       18.81 dB to 10.73 dB and K min to 0.52 at tt.
     - ``tests/test_supply_cases.py::test_decoupling_holds_gain_behind_supply_lead``; sp in
       ``signoff run``. The supply impedance goes into the datasheet (pending ``views:datasheet``).
   * - S3
     - The own layout checks never run on the shipped GDS, so a spacing error can stand and the
       no_guard_ring fault can count as caught for the wrong reason.
     - medium
     - ``make test`` runs ``make check-layout`` (guard_ring.py, latchup.py, wide_space.py) on
       build/gds/lna_core.gds after ``make layout`` and stops on any finding before ``signoff
       run``. The no_guard_ring fault runs ``make check-guard-ring`` alone and must print "no guard
       ring around M1".
     - ``tests/test_layout.py::test_layout_checks_pass_on_the_built_block`` and
       ``test_layout_checks_fail_without_a_gds``; ``tests/test_guard_ring.py``,
       ``tests/test_latchup.py``, ``tests/test_wide_space.py``; the faults check of ``signoff run``.

Review of the supply, ground and bias changes
---------------------------------------------

The changes reviewed were Cdec, the stated leads, the ports on the die ground, Rb1 of 2.4 kohm and
the MIM unit counts. The reviewer rebuilt the block from the plan alone, so its absolute figures
differ from ours. The figures of F1 and F5 were measured again on the record. Those of F2, F3 and
F4 are the reviewer's, from its rebuild, and were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - F1
     - With the ports on the die ground, a return impedance shared by both ports is never seen. On
       the first-cut record before the layout, a shared 0.05 nH lead gave S12 of -29.2 dB at tt and
       0.03 nH gave -29.9 dB at ff_hot, while 0.02 nH held every corner at -31 dB or better.
     - high
     - The record states a shared return of 20 pH (lead_shared) as the most that the block is held
       to. The bench sp_shared puts both ports and pads beyond it, and own rows hold s12, K and mu
       there at the four corners. After extraction S12 is -32.0 dB at ff_hot in that bench. The
       condition goes into the datasheet.
     - rows s12_shared_return, k_min_shared_return and mu_min_shared_return in ``signoff run``;
       ``tests/test_supply_cases.py::test_ports_beyond_shared_ground_lead``; pending
       ``views:datasheet``.
   * - F2
     - Rb1 of 2.4 kohm hides a low-frequency resonance of the supply leads with Cdec instead of
       removing it, and costs about 0.35 dB of NF against 10 kohm.
     - medium
     - None in this cut. K min is above 1.8 at the four corners in the tuning run and NF is
       2.62 dB at ss_hot. A separate RC feed for L1 would let Rb1 return to 10 kohm but adds a port
       to lna_core, so it is left to the sizer's design order.
     - k_min and mu_min in ``signoff run``; nf in ``signoff run`` (2.66 dB at ss_hot).
   * - F3
     - Rb2 Cb2 sets the start-up time. With Cb2 near 10 pF, 50 kohm of Rb2 settles in 2.3 us and
       fails the startup row.
     - medium
     - Rb2 is in the record at 0.5 um by 12.17 um (about 6.3 kohm), so Rb2 Cb2 is about 60 ns. The
       startup bench states its origin, the end of a 1 us supply ramp.
     - startup in ``signoff run`` (at most 0.10 us, at ss_hot);
       ``tests/test_measurements.py::test_startup_against_an_rc_in_closed_form``.
   * - F4
     - Nothing checks that a bench returns its spirals, pads and ports to the die ground. Ls and L2
       returned to node 0 through the lead cost 3.3 dB of S21 and make K negative.
     - medium
     - A test parses every bench and allows node 0 only on the supply source, the ground lead and
       the reference replicas of the bias bench.
     - ``tests/test_benches.py::test_bench_returns_through_die_ground`` and its cases of a stray
       ground.
   * - F5
     - mu min sits at 0.5 GHz at 1.0003, where the output reflects almost fully.
     - low
     - Rout (rppd, 0.5 um by 3.85 um, about 2 kohm) from RFOUT to VSS, for 0.12 dB of S21 at tt.
       After extraction mu min is 1.045 to 1.054 over the four corners.
     - mu_min in ``signoff run``.
   * - F6
     - A MIM count means different capacitances for different units.
     - low
     - The record gives width, length and count of every MIM, and the netlist carries all three.
     - ``tests/test_netlist.py::test_devices_carry_record_sizes``.

Findings from the first extraction
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - E1
     - The first layout ran the drain buses of M1 and M2 beside their source buses and the M1 gate
       strap beside its drains. The extracted netlist held 15.7 fF from D2 to S2 and 6.7 fF from D1
       to the M1 gate, and S11 was -7.1 dB and S21 15.9 dB at ss_hot.
     - high
     - Gates contacted on the source side only, drain and source vias at opposite finger ends, and
       buses that rise to TopMetal2 only at taps that do not face each other (3.6 fF and 1.3 fF).
       The five spiral values were then searched again on the extracted netlist.
     - s11, s21 and s12 in ``signoff run`` on the extracted netlist.
   * - E2
     - The bottom plate of Cin sits on RFIN and puts about 30 fF from RFIN to VSS.
     - low
     - None. Turning Cin over moves the same plate onto the gate, and the match is tuned with it in
       place.
     - s11 in ``signoff run``.

Findings from the characterisation
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - C1
     - R6 asks that a single many-finger instance fail the check of the tool's Cgs + Cgd. The
       extracted fingers carry pre_layout=0, and one 40-finger instance gives 96.4 fF against
       96.9 fF for the extracted form at tt, so the 5% check cannot tell them apart. 40
       single-finger instances with the pre-layout estimate give 127.5 fF and are told apart. On
       the tool's record (33 fingers) the figures are 79.7, 79.9 and 105.2 fF.
     - low
     - None. The tool characterises the extracted form, which is the form that is signed off.
     - ``tests/test_device.py::test_single_instance_is_told_apart`` (listed miss, expected to fail)
       and ``test_prelayout_fingers_are_told_apart``.
   * - C2
     - Over the design's bias range Theta of Eq. 38 fits at its lower bound of zero at every corner,
       so the IIP3 terms of Eqs. 45 to 47 lose their mobility part.
     - medium
     - None in the fit, which reaches 2.1% to 2.9% rms error. The fit is reported as undecided,
       and no predicted figure uses it any more: IIP3 takes the kit's Taylor coefficients (rows T3
       and M1). Eq. 47 with the fit, printed beside, is 6 to 8 dB more pessimistic than ngspice.
     - ``tests/test_device.py::test_fit_forced_to_a_bound_is_reported_undecided`` and
       ``test_fit_at_a_bound_is_named_in_the_printout``; ``tests/test_compare.py``.

Findings from the equations and the design order
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - D1
     - Eq. 47 as printed carries c' c4 in the last factor of its denominator, where the Taylor series
       of Eq. 39 gives c'^2 c4. For c' = -1 (the common-gate stage) the sign of that term flips.
     - medium
     - Ours: IIP3 from the coefficients of Eq. 39 itself. The printed form is kept beside it.
     - ``tests/test_equations.py::test_eq47_against_series_of_eq39``.
   * - D2
     - Eq. 5 counts M Cgd in the input capacitance. A nodal solve of Fig. 4 with Cgd = 25 fF and
       M = 1.9 shows the match of the paper's form off resonance, 2 dB under its predicted gain.
     - medium
     - Ours: Cgs + (1 + M) Cgd at first. It still put R_in at 136 ohm where a nodal solve of the
       same elements gave 109 ohm and ngspice 104 ohm, because the Miller current depends on the
       source voltage that Ls sets. The input stage is now solved with Cgd across it, gmb and gds.
     - ``tests/test_equations.py::test_gain_against_nodal_solve``, ``test_gain_against_ngspice``;
       ``tests/test_compare.py``.
   * - D3
     - The tool's first design order took the lowest Vod1 whose NF met its target, for linearity.
       On this kit that gave M1 100 fingers, Lg of 2 nH and a predicted S21 of 15.7 dB at tt.
     - high
     - Steps 2 and 3 also asked the gain of a first-guess load. The order now judges every
       candidate at the four corners against the rows with their margins (row T1 of the second
       review below).
     - ``tests/test_design.py::test_choices_in_both_orders``; ``signoff run``.
   * - D4
     - With the spiral oxide counted at both ends, the interstage and load tanks were sized for
       capacitance that sits on the supply side. On the first-cut record the predicted S21 was
       2.2 dB under the signed-off one.
     - medium
     - Only the end of each spiral at the RF node counts. A run of the tool's prediction on the
       first-cut record, kept outside the repository, then came within 0.5 dB of the signed-off S21
       at tt and 0.9 dB at ss_hot.
     - ``signoff run``; ``tests/test_compare.py``.

Review of the changes after the first sign-off (T1 to T5)
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - T1
     - Margins of the design order smaller than the comparison's bounds, and a comparison at tt and
       ss_hot only, let a prediction 1.9 dB optimistic at ff_hot pass every tool test.
     - high
     - The design order judges every candidate at the four corners with margins of 1.5 dB on S21,
       3 dB on S11, 0.5 dB on NF, 2 dB on IIP3 and 0.5 mA, printed by ``make size``. The comparison
       runs at the four corners and both spiral Q.
     - ``tests/test_compare.py`` (eight cases); ``tests/test_design.py::test_candidate_just_past_each_margin``.
   * - T2
     - A tool that writes no record when a row is predicted missed leaves the older record standing.
     - high
     - The tool writes the best record it found and names each predicted miss under
       ``[prediction]`` and in its printout, with the rows that only the benches judge.
     - ``tests/test_design.py::test_impossible_specification_names_its_miss`` and
       ``test_committed_record_is_the_tools``.
   * - T3
     - A fit at a bound was distrusted only for IIP3; Theta at zero gives g3 = 0 in stage one.
     - medium
     - The fit reports a parameter at a bound as undecided, and the printout names what it steers
       (the finger counts of the design order). No predicted figure uses Eq. 38: currents, gm, gds
       and the Taylor coefficients come from the kit (row M1). The supply current is held against
       the bias bench at tt and ff_hot within 3%.
     - ``tests/test_device.py::test_fit_forced_to_a_bound_is_reported_undecided``;
       ``tests/test_design.py::test_current_against_ngspice``.
   * - T4
     - One two-tone card for both Q clips the lossless case.
     - medium
     - Each run sets its level from its own gain to D2 (the envelope at 0.9 of a quarter of
       V(D2) - 0.3 V), checks the slope of both sides and the floor, and repeats the lower level
       with tighter tolerances.
     - ``tests/test_two_tone.py`` (slopes of 2.6 and 3.4 refused, 19 dB over the floor refused, the
       cubic B-source within 0.2 dB); ``tests/test_compare.py`` at both Q.
   * - T5
     - The crossings study ran only sp and bias.
     - low
     - sp and bias ran at four crossings (ss_cold, ff_hot_low, ss_bcs, ff_wcs), noise at ss_cold,
       ss_bcs and ff_wcs, and ip3 at ff_hot_low, on the extracted netlist of the record. Every row
       that was run is met, so no crossing joins the project's corners. The runs are outside CI.
     - ``signoff sim signoff/crossings.toml`` (doc/crossings.md).

Review of the comparison's design (P1 to P12)
---------------------------------------------

A fresh review of the planned comparison, held before it was built, with probes on a
common-source stand-in of 16 fingers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - P1
     - The floor of a linear B-source shows only the DFT's floor (-170 dBc), while the circuit's IM3
       moved by 0.8 to 1.7 dB with the solver's tolerance in the probe; both refusals passed.
     - high
     - A third run repeats the lower level at another tolerance and one more period of settling,
       and is refused beyond 0.2 dB. On the first extracted run it refused a figure: at the default
       reltol the lower level's IIP3 moved by 0.5 dB between reltol 1e-3 and 1e-4, and tighter
       tolerances took the steps off the grid (floor margin 10 dB). The levels now run at reltol
       1e-6 with trtol raised so that the fixed step holds, and the check run at 1e-5; the two agree
       within 0.1 dB at tt. 128 points a period of the upper tone; at 64 the upper level was 0.35 dB
       off on the LNA (a probe at tt).
     - ``tests/test_two_tone.py`` (check run 0.3 dB off refused, 0.1 dB accepted).
   * - P2
     - Theta at its bound makes IIP3 and gain unpredicted at every corner under T3.
     - high
     - IIP3 and gain take the kit's derivatives and capacitances, not Eq. 38 (row M1).
     - ``tests/test_device.py::test_fit_forced_to_a_bound_is_reported_undecided``.
   * - P3
     - The reported level was unstated; the upper pair's IIP3 was 0.69 dB off at a slope of 2.79.
     - medium
     - The lower level's worse side is reported, and levels whose IIP3 differ by more than 0.5 dB
       are refused. Both tones move together.
     - ``tests/test_two_tone.py`` (levels 0.6 dB apart refused, 0.4 accepted).
   * - P4
     - The NF bound cannot catch a factor of 2 in a term of a third of F - 1.
     - medium
     - Each NF term is held against ngspice's own noise generators, grouped alike, within a factor
       of 2 where either is a tenth of F - 1.
     - ``tests/test_compare.py::test_noise_terms_against_ngspice`` and
       ``test_noise_term_off_by_a_factor_of_two``.
   * - P5
     - The netlist takes the tool's own MIM values and corner factors, so a swapped bcs and wcs would
       pass.
     - medium
     - The issue asks for ideal capacitors, which are kept. The tool's MIM values are held against
       the kit's cap_cmim at cap typ, bcs and wcs, which added the kit's perimeter term to the tool.
     - ``tests/test_idealised.py::test_mim_capacitance_against_the_kit`` (within 1%) and
       ``test_idealised_netlist_moves_its_mim_with_the_cap_corner``.
   * - P6
     - A gate bias at the tool's predicted voltage lets a bias error fail a correct gain equation.
     - medium
     - The gates are held at the voltages of the record's own references in an ngspice operating
       point, and the tool predicts at those voltages. The bias is held by the current test.
     - ``tests/test_compare.py``; ``tests/test_design.py::test_current_against_ngspice``.
   * - P7
     - An xfail passes however far its figure drifts, so a listed NF miss would hide the planted fault.
     - medium
     - No case of the comparison is a listed miss. Its fault fails "NF off by" on the patched copy.
     - fault nf_omega_inverted in ``signoff run``.
   * - P8
     - The cubic check's level was unstated, and the cubic's own compression moves the extrapolation.
     - low
     - The check runs with IM3 at -66.5 dBc and through the same source card and control lines.
     - ``tests/test_two_tone.py`` (4.27 dBm measured against 4.26 dBm).
   * - P9
     - Raw output points lie off the grid.
     - low
     - The outputs are linearised, the step is written in full, and the window's row count, spacing
       and start are checked.
     - ``tests/test_two_tone.py`` (a row short, a step 2 ppm long and a start half a period off
       refused).
   * - P10
     - rfmode was unstated.
     - low
     - The idealised netlist and the extracted one both use rfmode = 0 (the quasi-static psp103).
       The tool takes the model's gate resistance, which rfmode = 0 still holds (50 ohm a finger).
     - ``tests/test_compare.py`` (the input losses term within a factor of 2).
   * - P11
     - The settling count was unstated and not checked.
     - low
     - One 50 ns grid period of settling; the check run settles one period more. The grid is
       20 MHz; the ip3 bench takes the same module.
     - ``tests/test_two_tone.py``; CI time in the closing note.
   * - P12
     - The referral was checked at 85 C only.
     - low
     - The attenuator runs at -40, 27 and 85 C.
     - ``tests/test_idealised.py::test_noise_referral_on_an_attenuator``.

Review of the mends of the equations (M1 to M11)
------------------------------------------------

A fresh review of the planned mends after the first comparison, with probes of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - M1
     - With the bias from the kit's Id surface, a 10 mV error in the mirror solve (8% of current)
       would pass the comparison; one grid scaled by width is 12% off for a 1 um finger.
     - high
     - The plan's sentence that the current comes from the fitted lambda is not followed: on the
       previous record the fit gave 5.39 mA of branch current at tt where ngspice gave 5.27 mA, and
       Theta at its bound would otherwise make every figure undecided. The current is held against the bias bench. Each finger width has its
       own characterisation, and a width without one is refused.
     - ``tests/test_design.py::test_current_against_ngspice``,
       ``test_mirror_ratio_fault_is_predicted_past_the_current_limit`` (1.33 um fingers).
   * - M2
     - The planted fault could edit a function that the prediction no longer runs.
     - medium
     - Eq. 32's common factor is live in the prediction; the patched copy predicts 33 dB of NF at tt.
     - fault nf_omega_inverted in ``signoff run``.
   * - M3
     - Loss ahead of the device needs L (F_dev - 1), or NF is 0.26 dB optimistic.
     - medium
     - The device terms are divided by the available power ratio, as the reviewer asks.
     - ``tests/test_compare.py`` (NF within 0.06 dB in every case).
   * - M4
     - X_in has no place in Eqs. 20 to 32.
     - medium
     - The loop reactance enters the gain and every NF term.
     - ``tests/test_equations.py::test_noise_terms_reduce_without_detuning``.
   * - M5
     - The Volterra series omits the body effect of M2 and the drain junction's nonlinear charge;
       one agreeing case cannot show them negligible.
     - medium
     - Partly mended: the kit's Id is now characterised on six planes of Vbs, and the Volterra
       series takes its derivatives in Vgs, Vds and Vbs, so the body effect of both transistors is
       in it. The drain junction's nonlinear charge is still left out. The comparison at all eight
       cases shows the tool's IIP3 0.2 to 2.0 dB optimistic, inside its 2 dB bound, and the
       design order keeps a 2 dB margin on IIP3.
     - ``tests/test_device.py`` (the body derivatives against the kit's gmb and a finite
       difference); ``tests/test_compare.py``.
   * - M6
     - The gate resistance and r_nqs could be missing from both sides.
     - medium
     - Both sides use rfmode = 0, as the extracted netlist does, whose gate resistance is 50 ohm a
       finger; there is no NQS term in that model.
     - ``tests/test_compare.py`` (the input losses term).
   * - M7
     - Points below the table's 0.50 V were clamped.
     - low
     - The table starts at 0.40 V, and points outside it or the Id grid are refused.
     - ``tests/test_device.py::test_table_refuses_a_bias_outside_it`` and
       ``test_surface_refuses_points_outside_its_grid``.
   * - M8
     - The phasor sum of the two stages can report better than either stage.
     - low
     - ``make size`` prints each stage's IIP3 alone beside the sum and Eq. 47.
     - ``make size`` printout.
   * - M9
     - chi2 dropped Eq. 29's gate-noise term.
     - low
     - The term is kept, carried through the network.
     - ``tests/test_equations.py::test_common_gate_terms_reduce_to_gm2``.
   * - M10
     - A nodal solve held against a nodal solve is a tautology.
     - low
     - The gain is also held against ngspice on the same linear elements.
     - ``tests/test_equations.py::test_gain_against_ngspice``.
   * - M11
     - The common-gate admittance of the plan did not close.
     - low
     - The admittance is held against ngspice on M2 alone.
     - ``tests/test_idealised.py::test_common_gate_input_against_ngspice`` (within 5%).

Review of the extraction with wire resistance (W1 to W12)
----------------------------------------------------------

A fresh review of the planned mends after the first extraction with wire resistance (S21 of 9.8 dB
at ss_hot): the wide VSS rail and trunk, the gate feed of M1 and M2, the larger taps and plate pads,
the stated wiring taken again from the new layout, and step 6c of the design order. The reviewer
worked by reading and hand calculation. The figures in the last column are those of ``signoff
run signoff/lna.toml`` on the record it now signs off (doc/lna_core.md).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - W1
     - No trim reaches the margins of S21 and NF at ss_hot, and the plan named no miss.
     - high
     - The tool names its predicted misses in the record as before (S21 17.37 dB at ss_hot against
       17.5 dB, NF 2.66 dB against 2.5 dB, IIP3, supply current), and step 6c prints every row of
       every trim.
     - ``make size`` printout; the record's ``[prediction]``.
   * - W2
     - The extraction takes Magic's nominal wire and via resistance at every corner. Its hrhc style
       has vias 2.2 times and metals 1.2 times higher, which ss_hot (res wcs) would see.
     - high
     - Not mended: the sign-off extracts once, and its corners move the devices, resistors and
       MIMs but not the wiring. After the review the layout took out more of the wire resistance
       (contacts over 80% of each finger, the VSS pin between C1 and C2, TopMetal2 spines on Cdec).
       A probe scaled every wire resistance of the final extraction: by 1.5 it gave S21 16.16 dB
       and NF 2.86 dB at ss_hot, by 2 it gave 15.80 dB and 2.96 dB. In the other sense, IIP3 at
       ff_cold is -11.53 dBm with wire resistance and -12.24 dBm without it.
     - Probe outside the repository, not in CI; named in doc/lna_core.md.
   * - W3
     - Scaling C3 but not Cm moves the tap ratio, and one factor moves each tank by a different
       share.
     - medium
     - Kept: the equations take the changed tap and each node's own capacitance, so every trim is
       judged on what it does, and the sign-off measures S22 and IIP3 at every corner.
     - Step 6c printout; ``signoff run`` (IIP3 -11.53 dBm at ff_cold, S11 -13.88 dB at ss_hot).
   * - W4
     - The trim could push the fast corners too high in frequency and cost S11, K or mu at ff_cold.
     - medium
     - Every trim is judged on every row at the four corners. After extraction S11 is at most
       -13.88 dB, K at least 2.80 and mu at least 1.044 over 0.5 to 20 GHz.
     - ``signoff run`` (sp at four corners).
   * - W5
     - The tool holds no wire resistance, so its best trim need not be the extraction's best.
     - medium
     - The trim the tool chose (0.90) was run on the extraction with wire resistance. A probe that
       scaled C1, C2, C3 and Cm of the untrimmed record's extraction by 0.94, 0.90 and 0.86 gave
       S21 at ss_hot of 16.03, 16.27 and 16.41 dB and at ff_hot of 17.07, 16.64 and 16.09 dB, so
       0.90 gave the best worst corner of the three.
     - ``signoff run``; the probe outside the repository.
   * - W6
     - A 0.19 um Via1 on the 0.16 um Metal1 strap breaks V1.c, and dense via arrays break the array
       spacing rules. Feeding the strap at its centre would take a further 1.6 ohm out.
     - high
     - The strap's Metal1 is widened to 0.29 um under the vias, and every array keeps 0.29 um
       between cuts (0.48 um pitch). The centre feed (the reviewer's estimate) was not built,
       because the source bus and the S1 tap lie under the strap's middle.
     - The kit's DRC in ``signoff run``.
   * - W7
     - A TopVia1 of the rail landing on a MIM would short VSS to a plate, and TopMetal1 of the rail
       must keep 0.6 um from MIM.
     - medium
     - The rail's vias lie below the caps (rail top at 11 um, caps from 14 um), and the cap
       extensions into the rail are Metal5 and TopMetal1 without vias.
     - LVS and the kit's DRC in ``signoff run``.
   * - W8
     - Summing couplings into the stated wiring hides Miller and feedback terms, and retaking them
       from each layout has no stop rule.
     - medium
     - Confirmed by a run: with the couplings summed (S2 44.6 fF, D2 16.9 fF) and step 6c the
       tool chose 38 fingers for M1 and a record that measured 14.9 dB of S21 at ff_hot after
       extraction with wire resistance. The stated wiring stays
       that of the first layout, and the new layout was not fed back.
     - ``tests/test_design.py::test_committed_record_is_the_tools``.
   * - W9
     - Magic writes resistors of 1e9 to 1e12 ohm and 1e15 ohm ties to ground that could hide an
       open.
     - medium
     - Each net was solved as a resistor network from its pin to every device terminal: every
       terminal but the substrate terminals of the rppd bodies (up to 480 ohm) lies within 45 ohm
       of its pin, and the large resistors lie in parallel with small ones. The MIMs keep their
       cap_cmim model in the extracted netlist.
     - Probe outside the repository, on the earlier layout's extraction.
   * - W10
     - The extraction has no inductance, and the VSS return from the tank caps to Cdec runs about
       400 um.
     - medium
     - No fix: outside what the sign-off extracts. Named in doc/lna_core.md.
     - None.
   * - W11
     - Lower VSS resistance takes the damping off the Cdec and lead resonance near 1 GHz.
     - low
     - K and mu are judged from 0.5 to 20 GHz at the four corners, with the shared 20 pH return too.
     - ``signoff run`` (sp, sp_shared).
   * - W12
     - Metal5 density of the block, TM2.bR beside the VDD wire, and the spec faults on the new
       record.
     - low
     - Density rules are not run by the sign-off (named in doc/lna_core.md); the VDD wire has no
       TopMetal2 beside it over 50 um; the faults run in ``signoff run``.
     - ``make check-layout`` (TM2.bR); the faults check of ``signoff run``.


Review of the plan for the mixer, the T/R switch and the SKY130 LNA (U1 to U6)
-------------------------------------------------------------------------------

The findings and fixes are those of the plan's own review. The last column says what covers each
one now that mixer_core's benches and its comparison with ngspice are built, or which pending row
and part will.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - U1
     - The 0.5 pF IF load makes the mixer a sampling mixer. With ideal 10 ohm switches the gain over
       the RF pin was +3.95 dB, not the 2 / pi of memoryless equations, and frozen-phase ``.noise``
       gave NF 1.70 dB where a trnoise transient gave 2.4 dB.
     - high
     - The tool models each IF node as a track-and-hold, solved over one LO period, and predicts
       NF by harmonic transfer on that network (doc/sizer.md, The mixer). The noise bench injects
       tones at k f_LO +- f_IF at the source's resistor and across each switch's channel, scaled
       by the root of the channel's gds at the instant (Q1, Q2, Q5). Frozen-phase ``.noise`` is
       not used.
     - ``tests/test_mixer_noise.py``: the closed form (pi^2/8)(1 + R/Rs) of a memoryless switch
       (2.388 against 2.373 dB, within 0.1 dB) and a trnoise transient of ideal switches with the
       IF load and Crf (3.491 +- 0.101 against 3.504 dB, within 0.3 dB).
       ``tests/test_mixer_equations.py``: the tool's NF against the closed form within 0.1 dB.
       ``tests/test_mixer_compare.py``: gain within 0.09 dB and NF within 0.16 dB of ngspice on the
       idealised netlist at four corners. ``signoff run signoff/mixer.toml`` on f724f47: nf_dsb
       3.98, 4.51, 3.56 and 5.48 dB at tt, ss_hot, ff_cold and ff_hot, conv_gain 5.02, 5.18, 4.60
       and 3.69 dB.
   * - U2
     - On a T/R switch that meets every row, neither planned fault was caught (il_rx 1.05 dB at
       ss_hot, iso_tx_rx 26.8 to 27.9 dB).
     - high
     - iso_tx_rx at 35 dB, il_rx at 1.0 dB and the fault tx_shunt_control_swapped, in the locked
       limits. The switch is not built yet.
     - Pending ``trswitch:*``.
   * - U3
     - mixer_ron_inverted moves Ron from 10 to about 3 ohm, and NF and gain move less than the
       block-level bounds.
     - high
     - A component comparison of the tool's Ron with an ngspice ``.op`` of the record's switch at
       the LO's peak gate voltage, within 10% at four corners. It was built in this part, because
       the sign-off refuses a pending row under which nothing fails. The T/R switch's Ron and Coff
       come with that block.
     - ``tests/test_mixer_ron.py`` (``make check-mixer-ron``), within 1% at four corners on the
       14-finger record (0.61 to 0.98%). The fault ``mixer_ron_inverted`` in
       ``signoff run signoff/mixer.toml`` on f724f47 (caught, "Ron off by +9526775.6% at tt").
       Pending ``trswitch:*`` for coff_inverted.
   * - U4
     - CI cannot end within 60 minutes on 2 cores with every block.
     - high
     - A budget per part on 2 cores, which each block measures. The mixer's conversion bench runs
       4 settling periods on a fixed 2 ps step, within 0.005 dB of 40 periods at 1 ps.
     - ``.ci/run`` on a clean clone of 9e38ce4 under ``taskset -c 0,1`` with an empty HOME:
       55.8 minutes in all. Install and builds 0.5 (budget 5), pytest 17.3 (10), lna 28.4 (15),
       mixer 10.5 (10). On 05af863, 57.9 minutes (0.4, 19.2, 28.2 and 10.1), with other runs on
       the other six cores. The whole is within 60 minutes, so the LNA's two-tone stays on its 20 MHz
       grid in this part. pytest and the LNA are over their parts, both mostly in the LNA's
       two-tone runs. The planned move to tones 40 MHz apart fails its own hold at the fast
       corners: ``signoff sim signoff/lna.toml ip3`` on the extraction of a92505b, in a copy whose
       grid alone was changed, gave IIP3 at 10, 20 and 40 MHz of -10.98, -11.01 and -11.03 dBm at
       tt, -9.43, -9.41 and -9.36 dBm at ss_hot, -11.37, -11.53 and -11.79 dBm at ff_cold and
       -11.06, -11.21 and -11.46 dBm at ff_hot. 40 MHz lies 0.43 dB under the 10 MHz grid at
       ff_cold (the bound is 0.2 dB), and 20 MHz 0.16 dB. The 20 MHz runs equal the sign-off's
       figures. The loss is on the upper IM3 side at both fast corners, where S21 rises toward
       5.5 GHz, and the check runs agreed within 0.02 dB, so the shorter window is not its cause.
       A run per corner took about 1650 s at 10 MHz, 820 s at 20 MHz and 410 s at 40 MHz, two at
       once on six cores. The LNA's saving must come from elsewhere.
       With the mixer's ip3 and noise benches and its comparison, the LNA's ip3 bench moved to 64
       points a period of the upper tone (Q7), and ``make test`` runs the two comparison test files
       beside the other tests. A 4 ps step of the conversion bench failed its hold on the leak
       (1.4 dB at tt, 0.38 dB on one mismatch sample) and was not taken. ``.ci/run`` on a clean
       clone of 4127247 under ``taskset -c 0,1`` with an empty HOME took 50.8 minutes: install,
       builds and check-layout 0.4 (budget 5), pytest 23.1 (10; the other tests ended after 13.4
       minutes and the comparisons after 23.1, beside them), lna 15.3 (15; spec 877 s) and mixer
       11.9 (10; spec 640 s, faults 76 s). That leaves 9.2 minutes for lna_sky130_core and
       trswitch_core, whose parts are budgeted at 20, so pytest, which is 13 minutes over its part,
       must give time back before those blocks are added.
   * - U5
     - A constant-gm reference would cut the LNA's current spread only from 1.63 to about 1.49 and
       needs a pMOS mirror.
     - medium
     - lna_core's bias is unchanged in this part, so no candidate reference was predicted.
     - None; the rule stands for any later change of the bias.
   * - U6
     - IIP3 of +10 dBm and gain over the RF pin were out of reach for a mixer that meets the rest.
     - medium
     - Gain over half the source's amplitude, at least +2 dB. IIP3 at least +5 dBm, +10 dBm as a
       stretch row.
     - ``signoff run signoff/mixer.toml`` on f724f47, SIGNOFF PASS: conv_gain 3.69 dB at ff_hot,
       the least of four corners, and at least 4.96 dB over 20 mismatch samples. iip3 5.60, 5.44,
       5.74 and 6.71 dBm at tt, ss_hot, ff_cold and ff_hot, and iip3_stretch missed by 4.56 dB
       (Q4 on the level).

Review of the shared layout folder (L1 to L8)
---------------------------------------------

A second block made us move the Magic procedures that both blocks use (size reading, device
drawing with the kit's generators, LEF writing) out of ``layout/lna_core/`` into a new folder
``layout/common/``, which the plan's table does not name. One fresh reviewer got only the
requirements and the plan with the change described, and worked by reading and with small Magic,
KLayout and make probes outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - L1
     - The shared procedures call the IHP generators. Magic started with the sky130A rc file
       stops with "invalid command name sg13g2::sg13_lv_nmos_defaults", and the kits' defaults
       differ (guard rings, resistor cells).
     - medium
     - ``build_devices`` refuses to draw unless the kit's three generators are loaded, and says
       which rc file to use. The SKY130 LNA adds its own generator procedures when it is built.
     - ``tests/test_mixer_layout.py::test_another_kits_magic_rc_fails_clearly``. Pending
       ``lna_sky130:*``.
   * - L2
     - Started with the script on stdin, Magic has no script path, and a relative path to
       ``layout/common`` fails.
     - medium
     - No change. The Makefile starts Magic from the project's root with the script as its
       argument, and each script finds ``layout/common`` from its own path.
     - ``make layout`` in ``make test``, and the builds of the faults lo_switch_half_width and
       if_short in their copies (``signoff run signoff/mixer.toml``).
   * - L3
     - An absolute path exported by the Makefile would make a fault's copy build from the real
       tree.
     - medium
     - Not present. The Makefile exports only PDK_ROOT and PDK, and the sizes and device folders
       are relative to the root.
     - The faults of both configurations, each built in its own copy.
   * - L4
     - A layout rule without ``layout/common`` among its prerequisites would leave a stale GDS.
     - medium
     - Not present. The netlist, layout and LEF targets are phony and delete their outputs first.
     - The rebuilt check of both configurations.
   * - L5
     - Both blocks named their device cells M1, M2 and so on. Read into one layout, lna_core's M1
       took the mixer's shape.
     - medium
     - Every cell under mixer_core's top now carries the block's name first (mixer_core_M1). The
       geometry and the LEF are unchanged. lna_core keeps its names, which no other block uses,
       so that its signed-off GDS stays as it was, and later blocks take the prefix.
     - ``tests/test_mixer_layout.py::test_cells_carry_the_block_name_and_none_is_the_lna_s``.
   * - L6
     - The LNA's layout faults patch files that the move touched and might no longer apply.
     - medium
     - All of lna_core's faults ran on the moved tree.
     - ``signoff run signoff/lna.toml`` on 33bfe88: SIGNOFF PASS, the eight faults caught and every
       figure of doc/lna_core.md unchanged.
   * - L7
     - ``layout/common`` is a new kind of folder, and a block list taken from ``layout/*/`` would
       take it for a block.
     - low
     - Kept and named in the README. The Makefile lists its blocks by name. The KLayout drawing
       classes were not moved. They stay in ``layout/lna_core/place.py``, which the mixer's
       placement imports, so a change there rebuilds and checks both blocks.
     - ``make test`` builds exactly lna_core and mixer_core.
   * - L8
     - The draw scripts import ``xschem/sheet.py`` and can leave bytecode in ``xschem/``.
     - low
     - Bytecode is ignored by git. The committed sheets are generated, and a test now draws them
       again on a copy without bytecode and compares.
     - ``tests/test_sheets.py``.

Review of the changes for the mixer's proof (Q1 to Q7)
------------------------------------------------------

A fresh review of the changes to the plan for the mixer's IIP3 and noise benches, the tool's NF
and IIP3 and the CI saving, held while they were built. The reviewer had the requirements and the
plan with its changes only, and worked the cases with small ngspice decks of ideal parts and the
kit's switch at 40 um (20 fingers), not with the project's sized block. Its figures are its own and
were not run again here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - Q1
     - The planned noise tones gave each channel k = 0 and the odd harmonics only. With a sine LO
       and overlap the root of a switch's conductance has strong even harmonics: in the reviewer's
       model the channel's k = +-2 part was 0.081 of the signal at tt against 0.112 for k = +-1,
       and NF read 0.23 to 0.78 dB low.
     - high
     - Each channel is driven at every k from 0 to 5 and the RF source at k = 1, 2, 3 and 5, with a
       tail beyond the highest k that falls as 1 / k^2. The bench prints each source's share, the
       tail's and the even orders' (6.9 to 17.5% of the total on the first record).
     - ``tests/test_mixer_noise.py``: the closed form of a memoryless switch (2.388 against
       2.373 dB) and a trnoise transient of ideal switches with memory (3.491 +- 0.101 against
       3.504 dB). The noise bench in ``signoff run signoff/mixer.toml``.
   * - Q2
     - The tones do not fit a 10 MHz grid as pairs symmetric about 100 MHz.
     - low
     - The pairs were dropped. Each tone has its own bin on the 10 MHz grid, nearest 100 MHz first,
       from 10 to 300 MHz. On the extraction of the first record, NF lay within 0.003 dB of a
       5 MHz grid with symmetric pairs at every corner.
     - ``signoff sim signoff/mixer.toml noise`` at four corners with both tone plans.
   * - Q3
     - The tool's channel current F(vg - vd) - F(vg - vs), with F' the gds at Vds = 0, gave a
       small-signal IIP3 of +5.5 dBm where the kit's switch gave +8.9 dBm at -40 dBm per tone, past
       the 3 dB bound of the comparison.
     - high
     - No fix in the equations. The nonlinear gate charges moved the tool's IIP3 by 0.06 to
       0.11 dB, and coefficients fitted to a DC probe of the kit switch (body effect, a stronger
       cubic term) made the fast corners worse. The tool agrees with ngspice at the levels of the
       ip3 bench (Q4), within 0.90 dB at four corners on the record, and lies 4.2 dB under
       ngspice's IIP3 of -42 dBm tones at tt on the first record. The miss at small levels is a
       known weakness of the equations (doc/sizer.md).
     - ``tests/test_mixer_compare.py`` at the bench's levels.
   * - Q4
     - The IIP3 of the kit's switches falls as the level rises (8.9 dBm at -40 dBm per tone, 5.1 dBm
       at -20 dBm), with an IM3 slope near 3.4 between, so the level decides the row, and an
       envelope at X of a tenth of VB fails the slope check.
     - high
     - The high level puts a two-tone envelope of 0.35 VB on X, set from the run's own .ac gain
       from the source to X. There the slope crosses 3 as the fundamental starts to compress, and
       the IIP3 read is the lowest of the levels that pass the checks, so smaller tones see less
       IM3 than it promises. A sweep of single levels at tt on the extraction of the first record
       read 7.8, 7.8, 6.9 and 5.9 dBm at -35, -30, -25 and -20 dBm, with slopes of 3.0 to 3.8,
       and below -35 dBm the IM3 met the numerical floor of a 4 ps step. The passing range of the
       rule is narrow (0.32 and 0.4 of VB each failed a corner on the first record).
     - The ip3 bench in ``signoff run signoff/mixer.toml``. The narrow range is named in
       doc/mixer_core.md.
   * - Q5
     - The noise bench took its conductance table from the tool's own characterisation, so an error
       there would be shared by the tool and the bench. The finger count was taken from the record.
     - medium
     - The bench reads the switch fingers from the extracted netlist (their size and count for each
       gate), sweeps one finger with the run's own models and temperature, and fails when the
       fingers are missing or differ in size.
     - ``tests/test_mixer_noise.py`` (no fingers, two sizes, a failed sweep, the sweep against the
       tool's table).
   * - Q6
     - Tones injected at the main piece of an extracted net put the wiring in series with the
       channel's noise current, and the wiring's own noise is not injected.
     - low
     - Each switch's tone is shared among its fingers' own pieces. At tt on the first record,
       injection at the label read 4.08 dB against 3.73 dB at the fingers. The thermal noise of the
       extracted wiring stays out of the bench. A closed form for hard switches puts 3.9 ohm of
       wiring from Crf to the fingers at about +0.24 dB on the first record at ff_hot.
     - Named in doc/mixer_core.md and the design order's NF margin.
   * - Q7
     - The plan names no 20 MHz grid for the LNA's two-tone, and 64 points a period were held on
       the extraction only, not on the netlist of the comparison.
     - medium
     - The 20 MHz grid was held against 10 MHz in U4 (0.16 dB). The comparison keeps 128 points,
       because at 64 its ff_cold case at Q = 1e6 moved by 0.085 dB, from 1.945 to 2.03 dB off,
       past its 2 dB bound.
     - ``signoff sim signoff/lna.toml ip3`` at four corners at 64 and 128 points (within 0.05 dB);
       ``tests/test_compare.py`` at 128 points.

Findings after the sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test, run or pending row
   * - A1
     - Metal-wound spirals raise idd past 8 mA at ff_hot; the stated model keeps its 5.4 GHz
       resistance at DC.
     - medium
     - The lna_core datasheet states each spiral's DC resistance and its effect on the bias.
     - None; no bench varies it.
