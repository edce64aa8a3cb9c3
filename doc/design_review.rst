Design review
=============

The plan was reviewed twice by reading alone, before any simulation. Each
finding below is a failing case worked through the plan, with its fix and the
test or run that now covers it. "Result" gives the state of the schematic in the
sign-off runs whose figures the README lists. Where a test is not built yet,
the finding stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R1
     - OTA hold noise of about 190 uV plus a sampled term of 111 uV (2kT/(βCs), not 2kT/Cs) put the total at 210 to 233 uV at ss_hot, over 200 uV.
     - high
     - Sampled term budgeted as 2kT/(βCs), Cs raised to 1.2 pF, gm1 from the input pair's gm/Id.
     - ``hold_noise`` at every corner (row noise_out), printing sampled_uv, ota_uv and total_uv. Its short test returns 111.2 uV for Cs 1 pF, Cp 0.25 pF at 85 C.
     - missed: 220 to 271 uV (sampled term 83 to 102 uV, network term 204 to 251 uV), short test met
   * - R2
     - An input pair sized for speed has flicker noise far above 10 nV/rtHz at 1 MHz, and the 30 um² it needs raises Cp to 0.35 pF.
     - high
     - Input pair sized for noise first, Cp budgeted at 0.35 pF (β 0.78), long NMOS sinks.
     - ``ota_noise`` at every corner (row noise_in).
     - met: 6.2 to 9.7 nV/rtHz, with 72 um² per input device
   * - R3
     - At 0.29 V output an NMOS DDA has no tail headroom, and the CM sensing gain collapses at full swing.
     - high
     - Outputs and vcm level-shifted up, degenerated pairs.
     - ``loops`` sweeps the output at ±0.25 V per side (cmfb_sense_ratio at least 0.5, dda_tail_vds_mv at least 100 at ss_cold); ``frontend`` prints cm_error_mv (±25 mV).
     - met: sensing ratio 0.71 and tail Vds 222 mV at ss_cold, cm_error 0.4 to 5.6 mV
   * - R4
     - xp, xn and the boosted S2 gates float in hold, so .op places them anywhere, and a wrong tie leaves S2 off while pm_deg reads near 90 degrees.
     - high
     - Transient into hold, read in slots 16 to 18, tie through noiseless 1 GΩ, check every tie and the outputs within 2 mV, fail on a failed read or a transient fallback.
     - ``hold_noise`` and ``hold_loop`` print each tie's error; their tests cover the voltage judgement. The planted read in the gap slot (``hold_read_in_gap``) must fail hold_loop_read.
     - Partly. On the extracted core every tie lands within 1.07 mV and every read window moves by 0.42 mV or less at all five corners (clean-clone CI run of commit 304520a), since the p1_b plate capacitors stopped the common-mode ring from the gap (design notes, Common-mode ring from the gap in the hold benches). The planted read in the gap slot fails hold_loop_read at tt (31.5 mV), but at ss_cold its tied deck falls back to a transient operating point and the bench stops, so signoff does not count it as caught; listed. Ties of 10 GΩ instead of 1 GΩ moved total_uv at tt from 247.44 to 246.82 uV on the first cut (0.25 %, ``make ties``)
   * - R5
     - A band of ±0.5 mV is 0.05 % of the step, not of the held value, and a dead output reads as settled.
     - high
     - Band is 5e-4 of the final held value, and the final value must lie within 2 % of the sampled input.
     - ``tests/test_settle.tcl``: τ = 2.9 ns gives 22.04 ns, last crossing of a ringing response, failure on a missing, truncated or cut waveform and on a flat trace.
     - met (14 of 14 extractor tests)
   * - R6
     - An input that only changes at the start of track passes a sampler whose S1 never opens.
     - high
     - The frontend input changes in slot 9.
     - Planted fault ``s1_held_on`` (S1 tied on) must fail function_typ.
     - met: the fault fails function_typ
   * - R7
     - Once ota_core is extracted, no inner net can be split to open a loop.
     - medium
     - Five loop-break pairs on ota_core, joined in every deck except ``loops``.
     - ``loops`` reads all five margins from the pins alone.
     - met on the schematic: five margins from the pins, 46.6 degrees or more
   * - R8
     - A plain NMOS S4 at mid-rail is off at ss_cold, and the open-loop OTA runs its outputs out of the window in track.
     - high
     - S4 is a bootstrapped switch.
     - ``frontend`` prints reset_mv (within 5 mV). The recorded ss_cold run with one mismatch seed is not built yet.
     - met: reset_mv 0.77 to 1.36 mV
   * - R9
     - A CMFB acting on the sinks can cut off an NMOS cascode at hold start.
     - high
     - CMFB acts on the PMOS sources, sinks keep 1.2 times the tail.
     - ``frontend`` prints cascode_min_pct (at least 20 % of quiescent).
     - Missed: 3.4 to 9.5 % on the extracted core (clean-clone CI run of commit 304520a), and 3.1 to 9.5 % on the cascode bench with the extracted track_hold (clean-clone CI run of commit c4142c1). The dip comes from the pair's tail node emptying through the steered device as the input steps, not from the CMFB. Pending, with three attempt records as out of reach in this core

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Finding
     - Covered by, and result
   * - Slew was budgeted at 250 V/us, but each side slews at I_tail/(2 Ceff), about 180 V/us.
     - ``frontend`` settle_ns, which includes slewing: 3.8 to 5.5 ns at every corner.
   * - The error budget splits into static error and residual settling where the next stage samples.
     - ``frontend`` reads the held value where p2e starts to fall (function_typ, function: 0.008 to 0.24 LSB).
   * - Port polarity was unstated.
     - xp drives inn and outp - outn holds vinp - vinn. ``frontend`` checks the sign of every held value against the sampled input (2 % guard).
   * - ngspice's default reltol of 1e-3 is coarser than the band.
     - The decks run at reltol 1e-4. ``make tolerance`` at tt gives settle_ns 4.549 ns at 1e-4 and 4.568 ns at 1e-5, a change of 0.02 ns against the 0.3 ns allowed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - settle_ns measured against the value at p2 falling hides a slow doublet that is still moving then.
     - high
     - In the last sample the bench clock stops with p2 high until the output is flat. That value is the final one for the last sample, and settle_ns is the worst over every valid sample.
     - ``frontend`` (last hold must drift less than half the band over its last 20 ns). Met at every corner: settle_ns 3.8 to 5.5 ns.
   * - 2
     - With a moving input the OTA runs open loop in slot 9 and can saturate before every hold.
     - high
     - S4 has its own registered phase p1r, high in slots 0 to 9.
     - ``logic_bench`` checks p1r in every slot. The full-scale 10 MHz frontend run is not built yet and is listed.
   * - 3
     - The next stage's 1 pF leaves the outputs in track, so the common-mode loop runs with about 0.15 pF and may ring.
     - high
     - The frontend's loads are connected through bootstrapped switches on p2e. The loops bench reports cmfb_pm_deg as the worse of hold with the load and track without it.
     - ``frontend`` and ``loops``. Met: cmfb_pm_deg 56.9 degrees or more.
   * - 4
     - The next stage samples on the edge that opens S2, and S2's charge then moves the open-loop output by about 2 LSB.
     - high
     - p2e (slots 10 to 17) is the next stage's sampling phase, and held_error_lsb is read at its falling edge while S2 is still closed.
     - ``logic_bench`` and ``frontend`` (function_typ, function).
   * - 5
     - No configuration checks the drawn core, so a layout that swaps a booster's outputs passes CI.
     - high
     - A kind analog configuration for ota_core with DRC, LVS, extraction and the transistor benches on the extracted core.
     - Not built yet, since the core is not drawn. Listed in ``signoff/pending``.
   * - 6
     - The model's SNDR leaves out the OTA's hold noise and overstates SNDR by about 1 dB.
     - medium
     - The model adds ota_uv from ``hold_noise`` at the same corner to every sample.
     - Not built yet, since the model is not built. The rule stands in the pending row of sndr.

Review of the first cut
-----------------------

The first cut was measured at every locked corner on the schematic (R10 to
R16), and the revised plan was then read for faults (R17 to R21). The Result column
of this table comes from the clean-clone CI run of commit 1c26908, in which
every bench simulates the extracted ota_core (with the other blocks as
schematics), unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R10
     - At tt the hold that starts at 188.8 ns sits at -499.812 mV until 0.1 ns before p2e falls, and reads -499.928 mV where p2e crosses 90 % of vdd, so held_error_lsb gave 0.074 LSB where the settled output gives 0.19 LSB.
     - medium
     - The held value and the end of the settling window are read 0.2 ns before p2e leaves 95 % of vdd, while p2e is still at the rail.
     - ``tests/test_frontend_post.tcl`` (a record with a 2 mV kick from the start of each p2e fall, which the old read turns into 2.25 LSB), and function at every corner.
     - Met. function 0.084 to 0.172 LSB and function_typ 0.100 LSB at tt (clean-clone CI run of commit 1c26908, extracted core); the kicked-record test passes.
   * - R11
     - The switch bench reads device voltages up to 89 mV above vdd and nothing judges them.
     - medium
     - A project row on the switch bench's vgs_max_v, at most 1.65 V (SG13G2 process specification, section 2).
     - Row switch_stress at every corner.
     - Met. switch_stress 1.15 to 1.39 V, worst at ff_cold (clean-clone CI run of commit 1c26908, extracted core; the switches are schematics).
   * - R12
     - At every p2 rise the output common mode fell by about 125 mV for 0.1 ns and 40 mV for some 4 ns, the NMOS cascode current fell to 10 %, and the hold benches' outputs still moved in slots 16 to 18.
     - high
     - Traced to the turn-on charge of S2 and of the next stage's switch (25 to 31 fC each at tt), both drawn from the output before the 1 pF load connects. The added output capacitance of R17 divides it. The cascode current dip was found to come from slewing in one step polarity, not from the kick.
     - cm_error, cascode_min, the hold benches' tie and read rows, and the planted ``hold_read_in_gap``.
     - Partly. cm_error -4.4 to -9.6 mV at every corner, met. The hold benches' tie and read rows are met at every corner (1.07 and 0.42 mV at worst), since the creep they saw came from S1's charge in the gap, which the p1_b plate capacitors give back. The planted ``hold_read_in_gap`` fails hold_loop_read at every corner (26.0 to 37.0 mV) and is caught, since the hold benches now print the read figure and leave out only the figures of a refused operating point (clean-clone CI run of commit c7755b9, extracted core). cascode_min is 3.4 to 9.5 % against 20 %, missed and pending: the dip comes from the input pair's tail node, not from the kick (clean-clone CI run of commit 304520a, extracted core).
   * - R13
     - The loops bench reached some operating points at tt and ff_cold only through ngspice's transient fallback.
     - medium
     - A true operating point at every corner.
     - ``loops`` at every corner, with signoff's note gone.
     - Met. With input ties of 10 MΩ in place of 1 GΩ and 1000 iterations for each gmin and source step, the loops bench reaches a true operating point at every corner on the extracted core, and signoff's note is gone (clean-clone CI run of commit 304520a). The smallest margin is booster_p's common-mode loop at ff_cold, 48.7 degrees.
   * - R14
     - vrefn and vbpc came from a fixed current through rppd and moved about ±10 % with the resistor corner, while vdsat does not.
     - high
     - Low-Vds references from replicas of the devices they bias. The locked corner ss_hot_bcs joins the four.
     - Every row at ss_hot_bcs, and make crossings.
     - Met at ss_hot_bcs for every built row but the hold benches' rows that miss elsewhere too: dc_gain 77.5 dB, noise_out 174.8 uV, switch on-resistance 264.5 ohm, cmfb_pm 65.1 degrees (clean-clone CI run of commit 1c26908, extracted core). make crossings, rerun on the revised circuits (schematic), misses only cascode_min and the settle_stretch row at ff, 1.08 V, 85 C with wcs passives (15.01 ns).
   * - R15
     - At ss_hot the sinks, the fixed PMOS sources and the level-shift source at the top of the swing ran in triode, and the gain was 69.0 dB.
     - high
     - Gain bought back with booster gain, since the boosted output resistance scales with it even over triode sources, and the level-shift source kept saturated.
     - dc_gain at every corner.
     - Met. dc_gain 77.5 to 86.6 dB over the five corners, and 81.2 to 82.9 dB over ten mismatch samples at tt (clean-clone CI run of commit 1c26908, extracted core).
   * - R16
     - A clean-clone CI run took 34 minutes, 18 of them in faults, mostly the uncaught ``hold_read_in_gap`` re-running hold_loop at every corner.
     - medium
     - R12, so that the fault is caught, and faults aimed at short benches.
     - The clean-clone time in the README.
     - Not met. The clean-clone run of ``.ci/run`` with an empty HOME took 63 minutes on 8 cores (commit c7755b9): 40 for the front-end's spec rows, where frontend_sine at ss_cold alone takes about 30 and is queued first, 21 for its faults, mostly the planted sampler fault re-running the model bench at every corner, and under 2 for the drawn core. Its simulations took about 270 core-minutes. The same run on commit 0e768ba took 54 minutes and about 227 core-minutes. ``hold_read_in_gap`` is now caught, so it no longer adds a failing re-run. The run was 63 minutes on commit 304520a too. It was 72 minutes on commit ccdea07 and 38.5 before the model and the flow (commit 1c26908). Met since R23: the clean-clone CI run of commit c4142c1 took 27.4 minutes and 162 core-minutes, with the whole track_hold extracted.
   * - R17
     - With bcs capacitors at ss_hot Cs is 1.08 pF and β 0.68, so the sampled term alone is 116 uV and 2 pF of added output capacitance leaves about 210 uV in total.
     - high
     - The noise budget is set at ss_hot_bcs, with the OTA term at most 150 uV there.
     - noise_out at ss_hot_bcs, and the per-block split printed by ``hold_noise``.
     - Met. noise_out 174.8 uV at ss_hot_bcs (ota_uv 132 uV, sampled term 114 uV), 131 to 175 uV over the corners (clean-clone CI run of commit 1c26908, extracted core); ``hold_noise`` prints ota_uv split by block.
   * - R18
     - The CMFB's second pole falls with added output capacitance, from about 116 to about 50 MHz at 2 pF per side, for an estimated 37 to 40 degrees at ff_cold.
     - high
     - The pole raised with about twice the steered current, the fixed share trimmed, the Miller capacitors kept.
     - ``loops`` with the added capacitance in track and hold at every corner.
     - Met. cmfb_pm 65.1 to 82.0 degrees over the corners, hold and track both read (clean-clone CI run of commit 1c26908, extracted core). On the drawn core the track-phase margin first fell to 25.7 degrees at ff_cold; the Miller capacitors are now 65 fF instead of 45 fF (doc/design_notes.rst, the drawn core in the front-end's benches).
   * - R19
     - booster_n's output at 0.65 to 0.69 V leaves a cascoded PMOS load only 0.39 to 0.43 V at ss_hot, and 0.05 V less on a full-scale step.
     - high
     - Booster loads and their cascodes drawn wide enough to run near moderate inversion, the folding node of booster_n left as it was.
     - Row booster_load_margin (least Vds over vdsat of each booster load device through the frontend steps at ss_hot), and start-up from a latched state.
     - Met. booster_load_margin 17.7 mV at ss_hot (29 to 49 mV elsewhere), and startup_latched 0.097 to 0.134 us (clean-clone CI run of commit 1c26908, extracted core).
   * - R20
     - A fixed current through rhigh gives 0.148 V of level shift at tt and up to 0.215 V at ss_cold, so the shifter runs in triode at a 0.79 V output.
     - medium
     - Shift current set as V/R from a matched rhigh, near 0.12 V, shifter in weak inversion.
     - dc_gain at the swing edges, cmfb_sense and dda_tail at ss_cold.
     - Met. cmfb_sense 0.93 and dda_tail 144.7 mV at ss_cold, dc_gain at every corner (clean-clone CI run of commit 1c26908, extracted core).
   * - R21
     - At tt the start node sits at 0.601 V, so start_n injects about 1.7 uA (8 %) into the vbnc branch in steady state, from 0 to about 5 uA over the corners.
     - medium
     - start_n is turned fully off once the bias runs.
     - A project row on start_n's current, at most 1 % of its branch, at every corner.
     - Met. start_inject at most 3.2e-5 % of the branch at every corner (clean-clone CI run of commit 1c26908, extracted core; bias_gen is a schematic).

Review after the drawn core
---------------------------

The project was measured with every bench on the extracted ota_core (R22 to
R26 and R33), and the revision of the plan for the drawn track-and-hold was
then read for faults (R27 to R32). The Result column comes from the
clean-clone CI run of commit c4142c1, in which every bench of the
front-end simulates the extracted track_hold, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R22
     - signoff/ota_core.toml listed bias_gen, which had no layout, beside ota_core, so its dc_gain row was judged on the schematic and stood pending with a 'tool:' reason.
     - low
     - ota_core is the configuration's only listed cell, and the ota_dc deck includes the bias generator's schematic itself; the pending row is gone.
     - ``signoff run signoff/ota_core.toml``
     - Met. signoff/ota_core.toml ended in SIGNOFF PASS with dc_gain from 77.52 to 86.64 dB (at least 72) on the extracted core at the five corners, and the 'tool:' row is gone from signoff/pending.
   * - R23
     - CI took 64 minutes and about 250 core-minutes on 8 cores, with frontend_sine at ss_cold (29 minutes) as its critical path, so a two-core machine would pass the 120 minutes of a CI run.
     - high
     - ``.option klu`` in every transient deck (none with .noise), the model bench's transistor reference cut to a 41 ns stopped hold after its two start-up samples, frontend_sine kept at seven valid samples, and signoff/ota_core.toml and signoff/track_hold.toml run beside the front-end's configuration in ``make check``.
     - ``make solver`` (the frontend at tt with and without KLU) and the clean-clone time in the README
     - With and without KLU the frontend at tt gave the same 12.318 ns and 0.0963 LSB (255 s against 295 s, extracted core, other blocks schematic). frontend_sine at ss_cold ran in 452 s with KLU. The shorter reference moved reference_settle_ns at tt from 12.090 to 12.129 ns, within the 0.3 ns of the tolerance run. The clean-clone CI run of commit c4142c1 took 27.4 minutes on 8 cores and 162 core-minutes of simulation (123 in the front-end's spec rows, 27 in its faults, 11 in the two block configurations), within the 35 minutes and 180 core-minutes of the target.
   * - R24
     - make corners reported ota_dc's offset alone (1.06 mV sigma at tt), which misses the gain of (Cs + Cp)/Cs and the switches' charge-injection mismatch.
     - medium
     - The offset bench: the hold network of track_hold with a zero input, its held output over 10 fixed seeds at tt and at the worst corner, beside the OTA's.
     - ``make corners`` (doc/corners.rst, "Offset over mismatch")
     - Held offset sigma 1.509 mV at tt (worst 3.444 mV) and 1.430 mV at ss_1v08_85c (worst 3.071 mV), about 1.5 LSB, against the OTA's 1.062 and 1.032 mV, on the schematic blocks.
   * - R25
     - make window from 3 to 800 fF showed the slow doublet (14.9 ns at 800 fF) but no ringing pair.
     - medium
     - The sweep also scales the current sources of both boosters together (R32), and plots settle_ns against the slower booster's unity-gain frequency with the hold loop's pole and the non-dominant pole marked.
     - ``make window`` (doc/window.rst)
     - Both ends shown at tt on the schematic. The slow end: cc_boost_n 800 fF, 14.68 ns. The fast end: with the current sources four times as wide the stopped hold overshoots by 0.088 % and no longer settles within the hold; at twice the width the boosters' own margins had fallen to 46.0 and 32.2 degrees. The window_ringing item left the pending list.
   * - R26
     - Under the planted hold_read_in_gap the gap-tied deck fell back to a transient operating point at ss_cold and the hold bench stopped, so the fault did not count.
     - medium
     - The hold benches print their read figure and leave out only the figures that rest on a refused operating point, without stopping.
     - The hold_read_in_gap fault of signoff/clearsettle.toml
     - Met. hold_read_in_gap is caught by hold_loop_read at all five corners (24.2 to 30.0 mV, at most 1), and the hold benches ran to the end at every corner.
   * - R27
     - Once the frontend benches simulate the extracted track_hold, s1_held_on (an edit of track_hold's schematic) and the sampler's estimated wire load in pF change nothing, so both circuit faults would be lost.
     - high
     - s1_held_on ties track_hold's p1 and p1_b on in the ``frontend`` wrapper, which stays schematic. The model fault types one sampling capacitor's side as 8.3 µm in the sampler's layout table and schematic alike, and its build remakes layout and extraction (``make pex``). A layout fault swaps S2's terminals in track_hold's script.
     - The faults of signoff/clearsettle.toml and signoff/track_hold.toml
     - Met. All six faults were caught on the drawn design: s1_held_on by function_typ (805 LSB), sampler_side_slip by sndr (46.48 to 47.20 dB at the five corners, at least 60), p2_overlaps_p1 by logic_bench, hold_read_in_gap by hold_loop_read, and in LVS booster_n_outputs_swapped (ota_core) and s2_terminals_swapped (track_hold).
   * - R28
     - Splitting the model bench would leave sndr, sfdr_stretch or model_settle without a figure at every corner.
     - medium
     - One model bench, with the shorter reference and KLU.
     - The three rows at every corner
     - Met at every corner: sndr 66.15 to 68.66 dB (at least 60), model_settle 4.31 to 6.55 % (at most 15), sfdr_stretch 90.24 to 92.68 dB.
   * - R29
     - A sine record of three samples fits the three-column sine exactly, so residual_lsb would read 0 whatever the output does.
     - medium
     - frontend_sine keeps its seven valid samples at 3/7 of the sample rate.
     - sine_residual at every corner, and tests/test_sine.tcl
     - Met at every corner: sine_residual 0.018 to 0.102 LSB (at most 0.5) over the seven valid samples; tests/test_sine.tcl passes.
   * - R30
     - The finger merge moves every coupling under 1 fF to ground, which would hide a clock line's few tenths of a femtofarad onto one top plate (0.5 fF moves the held value by about half an LSB).
     - high
     - The merge of track_hold keeps every coupling to xp, xn, amp_inp, amp_inn and the clock lines at its value between its nets, and a project row holds the difference between the clock couplings to xp and to xn.
     - The clock_coupling row (coupling bench), and tests/test_merge_fingers.tcl
     - Met: 0.177 fF of clock coupling on each of xp and xn (p1e 0.148 fF, p1_b 0.029 fF), a difference of 0.000 fF, and none on amp_inp or amp_inn.
   * - R31
     - Neither the PSP model nor Magic's extraction carries the n-well capacitance of Xpre, Xpass and Xpull on the boosted node, 3 to 8 % of the boost drive.
     - high
     - The three devices share one drawn well, 20.26 µm² and 18.48 µm of edge, whose 10.1 fF is added on ``top`` in the schematic and, from the drawing, in every extracted netlist that is simulated or signed off. The boost capacitor grew from 150 to about 255 fF, and Xkick to two fingers, to hold switch_ron and switch_on_time with it (design notes, Boost capacitor divided by the drawn switch).
     - switch_ron and switch_on_time at every corner, and tests/test_well_cap.tcl
     - Met at every corner with the well capacitance: switch_ron 119.7 to 244.9 ohm (at most 300) and switch_on_time 0.181 to 0.454 ns (at most 0.5).
   * - R32
     - Each booster's 80 µA tail feeds 60 µA folding devices, so a larger tail alone would starve its cascodes.
     - medium
     - The window sweep scales every device whose gate is a bias line or a common-mode control, together.
     - ``make window``
     - As R25.
   * - R33
     - On a fresh clone ``make typ`` ended in make's "Error 1", because the frontend bench carried the listed cascode_min row.
     - medium
     - cascode_min is measured on a short bench of its own, the OTA's full-scale hold step (cascode), so the frontend bench carries only rows that hold.
     - ``make typ`` on a fresh clone with an empty HOME
     - Met. ``make typ`` on a fresh clone of commit bb5ce33 with an empty HOME drew and extracted every block, ran the frontend at tt (0.1164 LSB, 12.38 ns, 2.843 mW, every row of the bench met) and ended with status 0, in 7.3 minutes.
