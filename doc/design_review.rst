Design review
=============

The plan of durable-vref was reviewed before any circuit was drawn, by working
concrete cases through it at the worst corner. The first landing (every
transistor row met on the schematic) and the plan for the drawn core, the
model, the tester and the controller were reviewed the same way. Each finding
below has its failing case, its severity, the fix that the design carries, and
the run that covers it. Figures in the failing cases come from the
reviews, worked by hand from the kit's model cards or from runs outside CI;
figures in the last column come from the runs named there, each on the
schematic unless it says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With R1 = R3/2 the core balances at any current low enough that both
       diodes are off. At -40 C the restoring signal vbe1 - vb stays under a few
       millivolts up to about 55% of the operating current, so a start-up that
       releases there can park the core near half current with an amplifier
       offset of the wrong sign.
     - high
     - The start-up releases only once Q2 conducts: a PMOS pair with a 2:1 width
       ratio compares vb with ptat and lets go once the drop across R2 passes
       30 to 50 mV (n VT ln 2 plus the kick mirror's threshold).
     - ``make deadband``: release at 64 to 83% of the operating current against
       23 to 58% for the 3 mV point, a margin of 25 to 41% over the three corners
       (doc/review/deadband.txt). ``make startup_mismatch``: the startup bench
       on 30 fixed-seed samples at slow_cold and fast_hot on both ramps (see F1).
   * - R2
     - While vddd is absent the shifters' latches resolve by mismatch, so selects
       and buf_en come up at random and the trim code is random.
     - high
     - vref_vdet on vdda holds ``absent`` high until vddd passes about 0.6 V;
       every shifter is forced low by it, except trim4, which is forced high,
       so the macro sits at code 16 with the test path off.
     - Unit bench ``benches/unit/vdet_unit.sp`` on 10 us and 1 ms ramps at the
       three corners. The sequencing bench (vddd held at 0 V for 100 us after
       vdda reaches 2.5 V, then ramped) at every corner on both ramps, held by
       the rows sequencing_safe, sequencing_early and sequencing_hold of
       ``signoff/vref.toml``; ``make sequencing_mismatch`` repeats it with a
       500 us hold on 30 samples at tt (doc/review/sequencing_mismatch.txt).
   * - R3
     - A startup bench that takes the final value from the end of its run passes
       a parked core, and at slow_cold the pin behind 1 Ohm never crosses 2.5 V.
     - medium
     - The time origin is the ramp time scaled by 2.5 V over the corner's vdda,
       and settle_us is printed only when the core counts as started after
       200 us of flat supply (see J5).
     - ``benches/startup.sp``, and the planted fault
       ``tests/faults/startup_no_pulldown.patch``, which puts the gates of the
       start-up's pull-down on vg on vss and must fail the startup row (it does
       at all six runs in the CI run of d4c717c); the sign-off checks it on
       startup_10, the same row on the 10 us ramp.
   * - R4
     - The follower current sources have no room for a cascode at slow_cold.
     - medium
     - Each follower is fed by one long PMOS on vg with no cascode.
     - ``make headroom``: every core and buffer device at least 230 mV above
       saturation at the three corners, worst the mirror tops at slow_cold
       (doc/review/headroom.txt; switches, MOS capacitors and the inner sections
       of series stacks are listed apart); loop_pm, psrr and line at slow_cold
       in the signoff run.
   * - R5
     - The first core values missed the kit by 100 mV and 250 ppm/C, and a
       17.5 kOhm unit moved R3/R2 in steps of 0.5.
     - high
     - One rppd unit of 14 squares (about 3.5 kOhm) for every resistor: R2 = 22,
       R3 = 104, R1 = 52 units, R4 = 69 2/3 units plus the trim segments, which
       puts code 16 at 750.5 mV at tt. R3/R2 was set by the recorded sweep.
     - ``make r3sweep`` (doc/review/r3sweep.txt: 31.1, 12.3 and 17.5 ppm/C at
       R3 = 102, 104 and 106 units, tc bench at tt) and the power bench at code 16.
   * - R6
     - Bias branches built from unit devices overran the 30 uA budget.
     - medium
     - Every bias branch runs near a quarter of the core current from long
       devices.
     - The idd bench prints the total from the supply current, on the
       extracted core; ``make branches`` prints each branch beside it on the
       schematic (see G1).
   * - R7
     - Centring 750 mV on the major carry and weak switches gave a 15-to-16 step
       near the limit and a TC and line error from the switches.
     - medium
     - Code 16 is the untrimmed default, segments are parallel strings of the
       same unit, and each switch is at most a fortieth of its own segment.
     - The trim bench prints the 7-to-8 and 15-to-16 steps at every corner.
       ``make trim_extremes``: tc at fast_hot 18.2, 21.6 and 24.4 ppm/C at codes
       0, 16 and 31, and line at most 0.61 mV at codes 0 and 31 at slow_cold and
       fast_hot (doc/review/trim_extremes.txt).
   * - R8
     - The noise stretch row misses as budgeted.
     - low (stretch)
     - Not fixed yet: 569 nV/rtHz at tt on the extracted core (CI run of
       commit 9636168), where the followers (217 nV/rtHz each), the branch B
       mirror top (201) and the input pair (168 each) dominate.
     - The noise bench prints the largest contributions; the miss stands in
       ``signoff/pending``.
   * - L1
     - Switching the buffer's bias gates onto vg would kick vg.
     - low
     - The bias gates stay on vg and en_b switches their drains; a PMOS on vg
       driven by en returns most of the remaining charge.
     - ``benches/buffer.sp`` and ``benches/testpath.sp``.
   * - L2
     - The buffer must follow 0.35 to 0.9 V at every corner.
     - low
     - Untailed-cascode PMOS input pair, second stage near ten times the first.
     - ``benches/testpath.sp`` reads ptat (lowest) and vbe1 (highest).
   * - L3
     - A glitch frame could lock the tester out of the controller.
     - low
     - The controller compares every 16-bit frame with the key while locked.
     - Row tac_bench: the protocol testbench sends glitch frames and wrong keys
       before good ones in its directed and seeded random sequences; the
       planted fault that compares the key on the first frame only must fail
       it.
   * - L4
     - Shifter inputs at vddd 1.08 V and -40 C against the PMOS pair at 3.6 V.
     - medium
     - Input devices 2u/0.45u against 0.3u/2u PMOS.
     - ``benches/unit/lshift_unit.sp`` at ss, -40 C, 3.6 V, 1.08 V, in
       ``make crossings`` (flips in 3.5 ns, doc/review/crossings.txt).
   * - L5
     - Leakage of the start-up pull-downs and the mux at 125 C must count in tc.
     - low
     - Every bench instantiates the whole vref_top.
     - Every bench.
   * - L6
     - The npn13G2 thermal node stalls at zero current and at cold.
     - low
     - ``selft=0`` on every instance.
     - Every bench.
   * - L7
     - Q2 runs below the card's VBE range (0.65 V) above about -10 C and Q1
       above about 40 C (tc sweeps of the sign-off run), and some gates see
       more than 3.3 V at 3.6 V.
     - low
     - Stated in the datasheet.
     - Datasheet.
   * - C1
     - A reset that needs a test_clk edge leaves the controller's registers at
       random power-up values in the field, where no tester clocks it.
     - high
     - rst_n must clear every register asynchronously, and pass-through of
       trim_pin must need no clock edge; the tac_reset bench must hold test_clk
       still from power-up until the outputs are checked.
     - Row tac_reset (bench ``tac_sim``, Icarus): every output known while
       rst_n is held and after its release with test_clk still, and the
       protocol testbench checks trim after each trim_pin change with no
       clock edge between. Bench ``cosim`` releases rst_n with test_clk still
       and reads the chip's code 16 through pass-through at every corner.
   * - X1
     - The three sign-off corners leave the crossings of the ranges unshown:
       fast and hot at low supply, slow and cold at high supply, and passives
       against transistors.
     - medium
     - None needed: every block met its rows there.
     - ``make crossings``: power, tc, trim, line, psrr, startup, testpath, loop
       and buffer at six crossing corners on the extracted second cut, every
       row met (worst tc 19.06 ppm/C at ff, -40 C, 2.5 V; startup 21.81 us
       at ss, 125 C, 2.5 V; trim_up 46.58 mV at ss, 125 C, 2.5 V; buffer phase
       margin 54.5 deg), doc/review/crossings.txt.
   * - F1
     - Start-up under mismatch stopped the simulator: the startup bench at
       slow_cold on 30 samples with other seeds stopped in 2 of 30 runs (10 us
       ramp, "timestep too small" at Q1 as the core began to conduct).
     - medium
     - Gear integration in every transient deck. With gear and chgtol=1e-13,
       seven samples in 240 of the recorded runs below still stopped at Q1, and
       all seven ran with chgtol at its default, so the decks leave it there
       (design note "Convergence of the operating point and of the power-up
       transients").
     - ``make startup_mismatch``: all 120 runs (30 samples, seed 11, at
       slow_cold and fast_hot on both ramps) start and settle, at most 11.99 us
       (slow_cold) and 14.85 us (fast_hot) after vdda reaches 2.5 V on the
       10 us ramp, with Vref from 720.1 to 771.7 mV
       (doc/review/startup_mismatch.txt).
   * - F2
     - The sign-off's 30 samples give an optimistic sigma: 120 samples with other
       seeds gave 9.69 mV against 7.59 mV.
     - low
     - README and datasheet give the 120-sample figure beside the row.
     - ``make sigma120``: 10.72 mV over 120 samples with seed 11 (721.6 to
       779.1 mV) on the schematic, every run through, against 7.59 mV from the
       sign-off's 30 there (doc/review/sigma120.txt). On the extracted core the
       sign-off's 30 give 12.50 mV, and ``make sigma120 VIEW=extracted`` gives
       10.20 mV over 120 of 120 samples for the first cut, every one run
       through since the power-up deck integrates at first order (H4). On the
       second cut's extracted core the sign-off's 30 give 4.98 mV and ``make
       sigma120 VIEW=extracted`` gives 5.93 mV over 120 of 120 samples, 738.3
       to 773.3 mV (doc/review/sigma120_extracted.txt), both from the macro's
       operating point; powered up from the ramp, as the mismatch bench did
       before, the same samples gave 4.98 and 5.93 mV.
   * - F3
     - With the buffer on, raising sel_vref dips Vref by about 107 mV, because
       the buffer input, clamped to ground until then, shares its gate charge
       with the 5 pF on vref.
     - low
     - None needed for a limit. The datasheet states a dip of at most 150 mV and
       at most 10 us back within 0.5 mV, and the tester waits that long after a
       select.
     - Bench ``select`` with the rows select_dip and select_settle of
       ``signoff/vref.toml`` at every corner, extracted core.
   * - G1
     - Folding the trim into the core broke the loop and buffer decks (old port
       list), and the idd deck's probes of devices inside the core, which the
       extracted netlist renumbers.
     - high
     - The fold changed every deck, review file and cell list that named the old
       cells in the same commit. idd_ua comes from the supply current alone, and
       the branch breakdown moved to ``make branches`` on the schematic.
     - loop_pm, buffer_pm and idd met on the extracted core at every corner in
       the sign-off run.
   * - G2
     - A circuit fault planted in the drawn core cannot move the model, since
       the core is simulated from its layout.
     - medium
     - The model fault goes into a block that stays schematic and feeds the
       model (the test buffer's input pair).
     - Row tester_typical of ``signoff/vref.toml`` (tester bench at tt, one
       run without samples) and its planted fault
       ``tests/faults/buffer_input_pair_width.patch``, the feedback-side input
       device drawn 30 um wide against 40 um: the buffer offset becomes
       -29.0 mV and the trimmed Vref misses 750 mV by 30.07 mV against 5
       (0.57 mV without the fault; single-bench run at tt on a patched copy,
       extracted core). The sign-off run of commit 8815700 catches it.
   * - G3
     - The sequencing bench on every corner, ramp and sample with a 500 us hold,
       and faults that rerun 30 samples, would push CI past 30 minutes.
     - medium
     - CI runs the sequencing bench on the corners and ramps with a 100 us hold;
       the 30 tt samples with a 500 us hold are ``make sequencing_mismatch``;
       the layout fault reruns LVS only.
     - The clean-clone CI runs: 15.0 minutes on 8 cores for commit ccd5778,
       and 18.9 minutes for commit 8815700 with two single-bench runs sharing
       the machine (README, Results). The model fault reruns tester_typical,
       one run at tt; the controller fault reruns tac_bench, one Icarus run.
   * - G4
     - A reset test that drives rst_n low from time zero gives no edge, and
       register initialisers pass Icarus while synthesis drops them.
     - high
     - The reset test drives rst_n high, then low with an edge after time zero,
       with test_clk still; no initialiser in rtl/.
     - Row tac_reset: rst_n starts as X, rises at 2 ns and falls at 5 ns with
       test_clk still, and no output is X or Z during or after reset. The
       controller's planted fault (``tests/faults/tac_key_first_frame.patch``)
       fails tac_bench in the sign-off run of commit 8815700.
   * - G5
     - The macro with its controller in d_cosim at tt alone leaves slow_cold and
       fast_hot unshown.
     - medium
     - The d_cosim bench runs at the three corners with the bridges' high level
       at vddd.
     - Bench ``cosim`` (benches/cosim.sp) at every corner, extracted core:
       vref_tac in Icarus through d_cosim, rst_n asserted by an edge at
       0.5 us, the tester's frames through 1 kOhm with 1 ns edges, bridges
       high at vddd. Rows cosim_atest (atest against vbe1, at most 2 mV) and
       cosim_trim (forced code 31 against the chip's code 16, at least
       46 mV).
   * - D1
     - The NMOS bias devices of the drawn core sat 21.6 um from the nearest
       substrate tie. The kit's deck passed them, because it flags an N+ area
       only when no part of it is within reach.
     - medium
     - A tap strip under the three devices, tied through their source legs
       (design note "NMOS bias devices out of reach of a substrate tie").
     - ``make layout`` prints the worst distance: 11.0 um against 20.
   * - D2
     - Magic's netlist gives every npn13G2 the kit's selft=1, whose thermal node
       stalled the tc bench's operating point on the extracted core.
     - medium
     - ``make pex`` adds selft=0, as in the schematic, and the configurations
       simulate that netlist (design note "Extracted npn13G2 with self-heating
       on").
     - The tc row on the extracted core at every corner, in both
       configurations.
   * - D3
     - Matching of the drawn core: a slip in the array patterns (a Q1 site typed
       as Q2, a unit of one resistor strapped into another's string) changes
       the ratios that set Vref and its TC.
     - high
     - Common-centroid npn array with a dummy ring, one interdigitated resistor
       array with each centroid on the array centre, interdigitated mirror rows
       and ABBA pairs; ``make layout`` prints every centroid.
     - LVS of the drawn core in ``signoff/vref_core.toml``, and its planted
       fault ``tests/faults/npn_q1_site_as_q2.patch``, which LVS must catch.
   * - H1
     - The tester bench built each sample's model from VBE1, dVBE and the
       amplifier and buffer offsets only, so the model's untrimmed Vref lay up
       to 6.7 mV from its circuit's, and the code that the procedure picked was
       never set on the circuit.
     - medium
     - The model's out_ratio takes the ratio of the sample's circuit Vref to its
       model's at code 16, so the output mirror and R4's ratio error are in the
       model (the bench stops if the two differ by more than 0.3 mV afterwards),
       and the picked code is set on the sample's own macro in a second deck of
       the same netlist, checked to draw the same mismatch.
     - Row tester_circuit (at most 5 mV on each of the 30 samples at tt,
       extracted core), beside the rows tester and tester_typical.
   * - H2
     - Vref(T) at tt showed a slope step near 55 C (-8.3 to -15.1 and back to
       -11.2 uV/K between 50 and 60 C, about 35 uV).
     - low
     - None in the circuit. The 5 C sweep at reltol 1e-4 stopped 26 uV short
       on the step from 50 to 55 C and the later points kept that error
       (design note "Slope step in Vref(T) near 55 C"). The tc bench and the
       model bench's core sweep now run at reltol 1e-6.
     - ``make tcstep`` (doc/review/tcstep.txt): at reltol 1e-6 the slopes run
       -8.29, -9.82 and -11.33 uV/K, and a 1 C sweep from 40 to 70 C shows no
       kink in any node, branch current or gm and no device changing region,
       at the three corners on the extracted core and at tt on the schematic.
       Rows tc and tc_typical at every corner from the corrected sweep.
   * - H3
     - Selecting vbe1 or ptat with the buffer on dipped Vref by up to 77 mV or
       lifted it by up to 83 mV, and took up to 9.45 us to return within
       0.5 mV, against a 10 us wait measured for the vref channel only.
     - medium
     - The idle clamp holds the buffer input at vref instead of ground (design
       note "Select kick from the buffer's idle input"), so with the buffer on
       no select moves Vref by more than about 5 mV. Enabling the buffer in the
       same word as the vref select still lifts Vref by up to about 91 mV, so
       the tester waits 15 us after every control word.
     - Rows select_dip, select_rise and select_settle at 150 mV, 150 mV and
       10 us for vref, vbe1 and ptat, with the buffer on before the select or
       enabled with it, at every corner, extracted core. F3's dip on selecting
       vref is now under 0.01 mV with the buffer on.
   * - H4
     - Start-up under mismatch on the extracted core stopped ngspice with
       "timestep too small" at a Q2 unit in up to 7 of 30 samples a set, as Q2
       began to conduct, and two samples of ``make sigma120 VIEW=extracted``
       stopped the same way; the record of 120 of 120 was on the schematic.
     - high
     - The npn13G2 units have no thermal or excess-phase node here (selft=0,
       td=0); the step collapses on their base charge after second-order gear
       has carried a 20 to 30 ns step across its turn. Every deck that powers
       the macro up in a transient integrates at first order (``maxord=1``),
       with the reason in the deck (design note "Time step at the npn13G2
       turn-on").
     - ``make startup_mismatch`` on the extracted core: seeds 11, 12 and 13 of
       30 samples at slow_cold and fast_hot on both ramps; every one of the 360
       runs ran through without a simulator stop and gave its figure once the
       start-up bench counts a core as started as in J5
       (doc/review/startup_mismatch.txt). ``make sigma120 VIEW=extracted``, while
       the mismatch bench still powered its samples up: 120 of 120 samples (it
       takes the operating point since). ``make crossings`` on the extracted core: every run of
       the nine benches at the six crossings gave its figure and every row was
       met (doc/review/crossings.txt).
   * - H5
     - The plan's noise table leaves out the rppd strings, about 175 of the
       569 nV/rtHz, so with every other target met the total stays near 316 at
       tt.
     - high
     - The budget note adds the strings. The branch current rose 1.25 times
       with the resistor unit shortened from 13.5 to 10.8 um and every count
       kept, and R2 grew to 27 units with Q2 at 80 units (design note "Noise
       attempts of the core's second cut").
     - ``make noise_breakdown`` on the extracted second cut, strings summed:
       144 nV/rtHz from the strings at tt (R2 110, R3 70, R4 58), 268 in all
       (doc/review/noise_breakdown.txt).
   * - H6
     - Quieter mirror tops pull vg down, and every copy on vg runs at several
       times its current unless it changes with them.
     - high
     - The tops' source-gate voltage at slow_cold is 164 mV above the first
       cut's (within 0.2 V). The follower sources, tail reference, iref top
       and the buffer's tail and second stage are built of the tops' 2.4 by
       20 um finger (4, 1, 4, 4 and 40 fingers), the start-up's sense tail is
       W/L 1/40, and the buffer's enable charge cancel was resized by the
       select bench (64 by 8 um).
     - ``make headroom`` with the dose bench's 5 mV at 100 krad on the pair and
       followers: worst margin 173 mV at slow_cold, on the tops' drain-end
       sections (doc/review/headroom.txt). Rows buffer_pm, select_dip,
       select_rise, select_settle and testpath in the sign-off run.
   * - H7
     - A differential threshold shift reaches Vref with a gain near 4.7, so a
       dose row as planned is set by its assumed differential part, and the
       kit's HV subcircuits take no delvto.
     - medium
     - Bench ``dose`` (benches/dose.py) sets delvto with alter on the inner PSP
       devices of XMPA, XMPB, XMFA and XMFB of the extracted core, found by
       connection, at 0 to 100 krad(SiO2) with an assumed 0.05 mV/krad stated
       in the bench and the datasheet. The row holds the common shift, and the
       differential part is printed as a sensitivity in mV per mV.
     - Rows dose_drift (at most 0.5% at every corner) and
       dose_xmpa_sensitivity (4 to 5.5 mV/mV at tt), extracted core.
   * - H9
     - A larger input-pair gm raises the loop's unity gain and costs phase
       margin or area.
     - medium
     - The gates on vg (some 3700 um2) hold several times Cc's charge, so Cc
       shrank from 36 by 36 to 30 by 30 um with the margin above 75 degrees.
       The drawn core measures 357.6 by 105.8 um (0.038 mm2).
     - Row loop_pm at every corner (at least 60 degrees for the second cut)
       and the startup row at slow_cold on the 10 us ramp, extracted core.
   * - J1
     - The plan's first levers reach about 360 nV/rtHz at tt, not 290.
     - high
     - The amplifier took the current first, in weak inversion (followers
       400 by 2 um at 2.7 uA, pair 180 by 4.5 um at 2.0 uA), and the density
       ratio rose to 40, which lowers the gain from the amplifier to Vref.
     - Four attempts with their breakdowns in the design note "Noise attempts
       of the core's second cut"; the noise row at every corner, extracted.
   * - J2
     - Scaling the resistors by count would cut R2 to 17 units and stretch the
       trim LSB from 3.3 to 4.3 mV.
     - medium
     - The unit is shortened from 13.5 to 10.8 um with every count kept, and
       the trim switches are 1.25 times wider.
     - Rows trim_step, trim_down and trim_up; ``make r3sweep``
       (doc/review/r3sweep.txt).
   * - J3
     - A load mirror at low gm/Id latches the amplifier after an overdriven
       start.
     - high
     - The load runs at gm/Id 5.4 at tt (operating review run).
     - ``make overdrive``: a second pull-down pair held on for 20 us after
       vdda is flat and then released; the core is back within 1% in 5.8 to
       6.4 us at the three corners (doc/review/overdrive.txt).
   * - J4
     - More capacitance on vg slows the start-up's pull-down.
     - medium
     - The vg pull-down is twice as wide (1 by 10 um sections); no filter
       capacitor on vref.
     - The startup row (15.6 us at worst against 50, extracted core), and
       ``make startup_mismatch`` on the extracted second cut: all 360 runs gave
       their figure, worst settle 16.05 us (doc/review/startup_mismatch.txt).
       ``make crossings`` on the extracted second cut: every run gave its
       figure and every row was met; the slowest start-up is 21.81 us at
       ss_hot_low on the 10 us ramp, 28.2 us under the limit
       (doc/review/crossings.txt).
   * - J5
     - The start-up bench's 720 to 780 mV window for a started core is
       narrower than the untrimmed spread at fast_hot: 4 of 90 fresh samples
       (110026, 110030, 120008 and 130017) start at 713.7 to 719.8 mV and
       printed no figure on either ramp. A wider window alone passes a
       pull-down left on: with the vcas pull-down's gates on dv instead of the
       kick, Vref settles at 745.6 to 752.6 mV with 9.9 to 13.1 nA in the
       pull-downs, inside even the old window.
     - high
     - The bench counts the core as started, and prints settle_us and
       vfinal_mv, only when 200 us after vdda is flat Vref lies within 690 to
       810 mV at code 16 (the trim range about the target), the drop across R2
       is over 30 mV (Q2 conducts), and each of the two pull-downs carries
       under 1 nA; it prints their currents as pulldown_na. The select and
       sequencing benches take the same 690 to 810 mV window.
     - ``make startup_mismatch`` on the extracted core (H4), and the planted
       fault ``tests/faults/startup_pulldown_held.patch``, which must fail the
       startup row: on a patched copy all six runs of the startup bench (three
       corners, both ramps) gave no figure, caught by the pull-down current
       alone; the sign-off run of ``signoff/vref.toml`` applies it and checks
       it on startup_10, the same row on the 10 us ramp.
   * - J6
     - The copies on vg rise with the tops, and the supply came to 27.5 to
       29.6 uA against 27.
     - medium
     - Tail mirror 6:1 with its reference at 0.68 uA, vcas sink a quarter of
       that, branches 1.2 times the first cut's.
     - ``make branches``: 26.98 uA at tt, 6.81 uA in branch A, 3.40 in each
       of branch B and the Vref branch, 2.72 in iref, 5.46 in the followers,
       4.07 in the tail (doc/review/branches.txt); the idd row.
   * - K1
     - After a power-down the start-up never fires: the detector output (on,
       about 96 fF) sits above 1 V while the core runs and holds the kick low,
       and with vg at vdda its own tail is off, so on falls only by
       subthreshold leakage over milliseconds. At release the kick cannot rise
       and Vref stays at 0 V. A release bench that holds pd from power-up
       starts with on at 0 V and hides it.
     - high
     - In power-down a long NMOS (0.3 by 5 um) discharges on, from 1.80 V to
       under 10 mV in 0.05 us at slow_cold, so a release starts from the
       power-up state.
     - Rows pd_release and pd_release_20 from a settled core, for pulses of
       2, 20 and 200 us and for vddd falling while pd is high, at every
       corner (pdown bench, extracted core, from the operating point): 12.1
       to 24.2 us against 50 in the CI run of 08f6a01. The planted fault
       ``tests/faults/pd_no_on_reset.patch`` leaves the discharge out; on a
       patched copy the 20 us pulse at tt left the core off (no figure), and
       the sign-off run of ``signoff/vref.toml`` applies it against
       pd_release_20.
   * - K2
     - With the kick held low the always-on kick pull-up would carry its
       0.09 uA, and the vddd detector draws 30 nA: 0.12 uA against a 100 nA
       power-down row before any leakage. A fault that frees the kick is
       masked by K1's stale on.
     - medium
     - The kick pull-up's gates go to the shifted pd, at vss while the core
       runs and at vdda in power-down; the detector's current and the leakage
       are counted in the row; the planted fault is K1's.
     - Row pd_current, at most 100 nA at tt: 34.97 nA at tt, 11.69 nA at
       slow_cold and 57.22 nA at fast_hot, averaged over the last 20 us of a
       200 us pulse (pdown bench, extracted core).
   * - K3
     - dVBE is not proportional to absolute temperature, so a slope set at
       27 C alone reads several kelvin off at the ends with no mismatch at all.
       The review's figures (N 21.469, c 0.1549, 6.6 K at 125 C) are the first
       cut's; on the second cut's extracted core the model bench's fit at tt
       gives N 42.871 and c 0.21878, and the plain slope reads 7.71 K high at
       125 C and 3.11 K low at -40 C (dietemp bench, tt).
     - high
     - The procedure in vref/tester.py takes ln N from the die's reading at
       27 C and solves the fitted form for T with one design value of c from
       the typical corner's block runs; the rows hold 1 K, the aim, and the
       datasheet states that Q2 runs below the card's VBE range above about
       -15 C.
     - Rows dietemp (10 mismatch samples at tt) and dietemp_corners
       (slow_cold and fast_hot), at most 1 K (dietemp bench, extracted core):
       0.11 to 0.41 K over 30 samples and 0.10 to 0.18 K at the three corners
       in its ``signoff sim`` runs. ``tests/test_dietemp.py`` holds the
       procedure's known-answer tests: a factor of 2 in c, VT, the root or
       dVBE, swapped channels, a wrong T0 and garbled or missing readings each
       fail one of them.
   * - M1
     - The second cut's pair was 1:20 (Q1 four units, Q2 eighty).
     - medium
     - Q1 at eight units, R2 at 21, R3 and R4 kept.
     - ``tests/test_npn_pair.py`` on the schematic; ``make pex`` on the
       extracted core.
   * - M5
     - The model's header and the datasheet said its ports follow vref_top's
       one for one; vref_top has pd and the model has none.
     - low
     - Both now say that pd is left out, so power-down is not modelled.
     - The model header and the datasheet, Model.
