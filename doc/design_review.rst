Design review
=============

The plan was read before any design work by reviewers who had no part in it
and were given only the requirements and the plan. They worked concrete cases
through it and reported the faults below, each with a failing case. The plan
was then fixed. The last column names the bench, row or test of this project
that covers each finding. Figures quoted in that column come from the run named
in the results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With VEB = 0.727 V and dVEB = 54.6 mV at 6 uA, the zero-TC point of
       VEB1 + (R2/R1) VT ln 8 lies near 1.23 V in ngspice. A ratio of 10.2 gives
       1.284 V, and a trim down to 1.200 V then leaves 67 to 80 ppm/C.
     - binding row (drift)
     - The core runs at its own zero-TC point and vref is taken from the fixed
       divider R5/R6.
     - trim bench, rows drift and drift_mismatch at every corner
   * - R2
     - ngspice loses the body temperature coefficient of res_xhigh_po (about
       -2.5e-3/C in the model card). With it, a core centred on ngspice alone
       drifts 63 to 88 ppm/C.
     - binding row in silicon, not visible in CI
     - vtop is centred between the two views (about 1.21 to 1.22 V, divider
       0.983 to 0.990). The trim bench's estimate with the coefficient
       (drift_kit_tc_ppm) moves only the core current; with the coefficient
       in every resistor the trimmed drift misses 50 ppm/C. R5 stays near 60
       kohm for the output pole.
     - trim bench (drift, drift_kit_tc_ppm); model bench (drift_kit_tc_ppm,
       the model with the stated coefficient in every xhigh_po resistor)
   * - R3
     - Trimming R2B alone also moves I1/I2 and VEB1, so vref moves 9.1 uV/ohm.
       A 370 ohm LSB is 3.4 mV and the 31 to 32 carry with 50 ohm switches is
       5.2 mV, against the 4 mV step row. A trim that assumes 2.4 mV misses by
       several codes in a third of the mismatch samples.
     - design row (trim_step_max), binding row (trim_error_mismatch)
     - 265 ohm LSB, an always-on series switch beside each bypass switch so
       every code has six switch resistances, switches of 35 ohm or less, and a
       trim that measures its slope from mid code +-8 and steps until the error
       changes sign.
     - rows trim_step_max, trim_step_min, trim_span at every corner (steps
       2.35 to 2.50 mV, reach 76.0 mV or more); pytest case with a 3.4 mV LSB
       (tests/test_trim.py)
   * - R4
     - In a ramp from 0 V the core OTA has no headroom below about 1.95 V at
       ss_cold while the start-up has already pulled B, so vtop follows vcore
       and vref peaks at 1.6 to 1.9 V. The start-up then sees vref high and
       stays released.
     - design rows (ramp_peak, wake_peak)
     - A supply monitor holds the power-down state until vdda clears a replica
       of the core OTA's need, with 0.1 V of hysteresis, and gates the release
       of A.
     - ramp rows at 2.7 and 5.5 V with 10 us and 10 ms ramps; wake rows. The
       10 us ramps to 5.5 V still peak at 1.397 to 1.496 V (pending, with the
       wake)
   * - R5
     - A PMOS pair in OTA2 with inputs at 1.2 V needs 2.57 V at ss_cold, which
       leaves 0.13 V at 2.7 V and none during a ramp.
     - design rows (dropout, pre_pm at 2.7 V)
     - OTA2 compares vref/2 from a tap of R5/R6 with vpre R4/(R3+R4), both near
       0.6 V.
     - loop rows at 2.7 V (pre_pm 55.8 to 56.3 deg); dropout rows (3.1 to
       8.6 mV)
   * - R6
     - With the core's compensation capacitor from B to vtop, the 1 MHz
       rejection adds up to 13 to 16 dB at ff_hot and 5.5 V.
     - binding row (psrr_1mhz)
     - The capacitor runs from B to vcore, so the source-gate voltage of Mdrv
       holds at high frequency.
     - rows psrr_1mhz (33.0 dB or more) and ripple_1mhz; the psrr bench
       prints each stage's ratio at 1 MHz, and the core alone gives 27.1 to
       28.2 dB (stage_core_1mhz_db)
   * - R7
     - The Rf-Cf load gives a pole near 8 kHz and a zero near 1 MHz, and R3/R4
       with the OTA2 gate a pole near 5 MHz. The best margin is about 42 deg,
       and about 31 deg at 2.7 V with Mpass out of saturation.
     - design row (pre_pm)
     - The nulling resistor stays, and a feed-forward capacitor across R3 is
       added where the margin at 2.7 V is short.
     - loop rows at 2.7, 3.0 and 5.5 V. The sweep from 2.7 to 3.2 V in 0.1 V
       steps, run with signoff sim of the loop bench on commit c40f04a outside
       CI, reads pre_pm 55.8 to 54.5 deg and pre_gm 12.2 to 11.2 dB at tt, and
       56.3 to 55.1 deg and 12.1 to 11.2 dB at ss_cold, falling as the supply
       rises. Every point showed two counter-clockwise Nyquist turns, because
       the loop was broken at vsense (V6 below). A feed-forward capacitor
       across R3 cut the gain margin and is not used.
   * - R8
     - The load is 26.4 uA at 125 C against 16.5 uA at -40 C and mobility at
       125 C is about half, so a pass device sized at ss_cold gives 0.23 to
       0.28 V of dropout when hot.
     - design row (dropout)
     - Mpass is sized for 0.15 V at ss, 125 C, 2.7 V and 27 uA.
     - dropout rows at -40 and 125 C at every corner (8.6 mV at most)
   * - R9
     - At 125 C the core side draws 24.5 uA at mid code and 26.8 uA at code
       63, which through 4.0 kohm is 98 to 107 mV against the 0.1 V row.
     - design row (filter_drop)
     - Rf = 3.5 kohm with Cf = 46 pF.
     - dc bench, worst drop of codes 0, 32 and 63 (filter_drop, 91.0 mV at
       ff_hot in the whole run named in the README)
   * - R10
     - At ss, -40 C, 5.5 V and dvdd = 1.62 V the pd level shifter's input
       NMOS must overpower the cross-coupled PMOS by a strength ratio near 18.
       With the usual margin the shifter stays high and the macro never wakes.
     - binding row (wake_time)
     - Long-L or current-limited PMOS loads, ratio 25 or more.
     - wake rows at 2.7 and 5.5 V at every corner: the macro wakes and
       settles in time at ss_cold and 5.5 V
   * - R11
     - A trim write while active moves vref by up to 75 mV with ready high, and
       a brown-out leaves ready high.
     - margin, no row
     - The controller resets with pd high and ready low, takes trim writes
       only with pd high, and ready needs vok.
     - logic bench (row logic_bench): a trim write attempted while active,
       a supply dip and a brown-out
   * - R12
     - 60 dB on 100 mVpp is 100 uVpp at vref, below what a transient resolves
       at the default tolerance.
     - design row (ripple_100hz)
     - reltol 1e-6 and vntol 1e-9, whole periods after settling, the two tones
       in separate runs, and a zero-ripple run that shows the floor.
     - ripple bench: the floor reads 0.6 to 2.3 nVpp, 93 dB or more under
       the 100 uVpp of the row, and the transient agrees with .ac within
       0.9 dB
   * - R13
     - An untrimmed sample 50 mV high sets vpre = 2.60 V, which leaves 0.1 V
       across Mpass at 2.7 V, so PSRR under mismatch reads low for a reason a
       trimmed part never has.
     - binding row (psrr_100hz_mismatch)
     - The psrr deck trims each sample first, at 5.0 V.
     - psrr bench (vref_trimmed_v), row psrr_100hz_mismatch (115.8 dB or
       more in 10 samples)
   * - R14
     - After a PTAT trim 1 mV of offset becomes about 28 ppm/C, so with a sigma
       of 1.5 mV about a third of parts exceed 50 ppm/C.
     - margin (drift_mismatch is reported)
     - The core OTA is sized for a sigma near 0.5 mV.
     - row ota_offset (sigma 0.53 mV); row drift_mismatch (48.4 ppm/C at
       worst in 90 samples)
   * - R15
     - At reltol 1e-3 the first point of a temperature sweep sat 0.2 mV away
       from a converged operating point.
     - design row (model_agreement)
     - The trim and model decks set reltol to 1e-6.
     - trim bench deck (reltol 1e-6); model bench (macro and mismatch
       operating points at reltol 1e-6, block runs at 1e-7, the model's own
       operating points at 1e-9)

Second review of the plan
-------------------------

A second reading of the plan and the specification, with no simulation,
gave three more cases. Each was run on the circuit where it could be.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan returns vok through one inverter on dvdd, so with dvdd up and
       vdda at 0 V vok would read high, and the controller would raise ready
       with no reference.
     - integration
     - The circuit sends vok active high from the vdda side through two
       inverters on dvdd, so it reads low with vdda missing. When vdda
       collapses within 10 us, vok still stays high until vdda is down to 0.1
       to 0.9 V, which belongs to V4 below.
     - ramp bench, vok_low_before_v (0.10 V at most while vdda is below 1 V
       at the start) and vok_after_fall_v
   * - S2
     - ready counts 40 us from the fall of pd only, so after a brown-out or a
       late vdda it rises with vok while vref still settles.
     - integration
     - The controller's count restarts whenever pd is high or vok is low.
     - logic bench (row logic_bench), with a vok dip and a late vok; the
       planted fault of a count that restarts on pd only is caught there
   * - S3
     - The plan takes about 6 dB of the 1 MHz rejection from R5 and the
       5 pF load, but the port allows any load up to 5 pF; with 1 pF the pole
       moves to 2.65 MHz.
     - binding row (psrr_1mhz)
     - None needed: the core's rejection with its compensation capacitor on
       vcore carries the row alone.
     - row psrr_1mhz_unloaded (vref loaded by its wiring only): 24.2 to
       26.1 dB at 2.7 and 5.5 V at every corner

Review of the first circuit
---------------------------

The first circuit that ran at the typical corner was read and run again: the
two README commands as a new user would run them, the causes of the failed
operating points, stress transients of the whole macro, and the seven cells.
Each finding below has its failing case and its fix. Findings with no fix yet
stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss_cold Newton from the benches' twelve nodesets failed, and gmin
       and source stepping failed after it, so ngspice's transient operating
       point took 8 to 30 s a point. Two tt mismatch samples of the dc bench
       read 8,270 V and -1.64 V and three gave no figure.
     - every row
     - Nodesets of every node, fitted over temperature, supply, process and
       the trim bits from Newton walks at each corner (design notes,
       operating points by Newton). Every deck runs Newton only, a failed
       Newton stops it with no figure, and every operating point is refused
       when a node leaves the rails. The trim code source is a plain dc value.
     - every bench; tests/test_spice.py and tests/test_nodesets.py
   * - V2
     - A 205 us wake with ``tran 10n 205u`` took about 5 minutes at tt,
       because the print step caps the time step. A 10 ms ramp at tt and
       2.7 V ran away to 8,235 V from about 7.6 ms and ramp_time still read
       as met.
     - every transient row
     - Each transient takes its step limit from the accuracy its row needs,
       and a record that leaves the rails or never settles gives no figure.
     - wake, ramp, iq, pd and ripple benches; tests/test_transient.py and
       tests/test_ripple.py
   * - V3
     - At tt the wake settles 51.8 us after pd falls at 2.7 V and 59.4 us at
       5.5 V against 40 us, and peaks at 1.445 V against 1.32 V. The release
       runs on an RC timer that races vhalf.
     - binding row (wake_time)
     - The start-up no longer holds the pass device. A source follower holds
       vhalf near a VEB while vref is low, so vpre is regulated from the
       start, and the kick makes gb the diode of a copy of Mdrv. vref
       releases the kick and then the floor on two detectors. vhalf carries
       1 pF and the trim switches are 250 um (design notes, start-up that
       held the pass device low). In the whole run named in the README wake_time reads 20.3 to
       34.4 us at every corner and supply. wake_peak reads 1.357 V at
       ss_cold and 2.7 V and stays pending (design notes, overshoot of the
       new start-up at 2.7 V).
     - wake bench
   * - V4
     - vok rose 14 to 60 us before vref was within 1.2 mV of its final value
       in every start-up, and stayed high with vref 8 mV off while vdda fell
       slowly below 2.7 V.
     - integration
     - vok rises on a timer that starts once the floor is released and the
       pass gate shows the pre-regulator out of dropout, and it falls at once
       in power-down, at a restart or in dropout. vref's error when vok rises
       is a row of the wake and the ramp benches: at most 0.18 mV
       (wake) and 0.16 mV (ramp) in the whole run named in the README. The
       fall bench lets vdda fall from 2.7 to 1.5 V in 1 ms: vok falls as the
       pre-regulator drops out, at vdda about 2.48 V, with vref 0.30 to
       0.42 mV from its value at the three corners (fall_vok_error, in the
       whole run named in the README); the first circuit kept vok high there
       with vref 8 mV off.
     - wake_vok_error, ramp_vok_error, fall_vok_error
   * - V5
     - A step of vdda from 2.7 to 5.5 V in 1 us restarted the macro at tt.
     - integration
     - A PMOS from vdda to ga, whose gate follows vdda through 2 Mohm and
       1 pF, pulls the pass gate up while vdda rises fast. The step bench
       steps vdda across the range and back in 1 us at every corner:
       back within 1.2 mV in 12.6 to 20.0 us,
       peak at most 1.250 V and no fall of vok, at every corner. The lowest
       vref, 1.095 V at ss_cold against the project's 1.1 V row, stays
       pending.
     - step bench (step_up_time, step_down_time, step_peak, step_low,
       step_restarts, step_vok_error)
   * - V6
     - Broken at vsense, the pre-regulator loop still holds the positive path
       through the core, so its Nyquist plot turns twice counter-clockwise and
       its margins are not the loop's.
     - design rows (pre_pm, pre_gm)
     - The pass gate is a port of its own (gp), and the loop bench breaks
       the loop there. No Nyquist turns remain. The gain margin read there
       was 9.0 dB at ss_cold and 5.5 V, so Cc went to 4.4 pF and Rz to
       80 kohm: 52.2 to 59.2 deg and 12.6
       to 17.2 dB over the nine points, with no Nyquist turn. The start-up never pulls ga, and its kick has no
       latch: it comes back whenever vref falls below its threshold, so a
       core that drops out is kicked again rather than left with vpre at
       vdda. The dropout bench reaches -40 C by Newton at every corner.
     - loop bench (pre_pm, pre_gm, pre_nyquist_turns)
   * - V7
     - The macro draws 46.0 uA at tt against 33.5 uA in the budget, 24.8 uA
       of it in the pre-regulator.
     - budget
     - Not brought to the plan's budget. The first cut of OTA2's bias diode
       to 3 uA restarted the macro on a 1 us supply step, before the step
       aids were added. Three cuts after them are in the design notes
       (pre-regulator bias and supply steps). The best read 37.4 uA but ran
       into false states at one crossing, so the 12 uA diode stays.
       iq_active reads 44.4 uA against the 70 uA row, and the gap to the
       plan is open in the pending list.
     - iq bench
   * - V8
     - With dvdd at 0 V the level shifters' latches settle at random.
     - integration
     - A 17 Mohm resistor and an NMOS on dvdd hold the internal power-down
       while dvdd is missing. With dvdd at 0 V the first circuit woke to
       1.278 V (nodvdd bench at tt); now vref stays below 0.7 mV
       and vok below 0.8 mV at every corner and supply.
     - nodvdd bench (nodvdd_vref, nodvdd_vok)
   * - V9
     - The core OTA's tail comes from a resistor on vcore and grows 3.4 times
       while the start-up holds ga low.
     - margin
     - The start-up no longer holds ga low, so vcore stays near the floor's
       target during a wake. A tail copied from the core current raised the
       wake's peak to 1.37 to 1.40 V and ran into a false state at ss_cold,
       so the resistor stays. The tail now grows at most 1.82 times its
       steady value (ss_cold, 5.5 V). Three biases that do not follow vcore
       cut that to 1.12 to 1.42 times but raised the wake's peak, so the
       item is open in the pending list (design notes, core OTA tail from
       the core current).
     - wake bench
   * - V10
     - The start-up holds 78 devices, three latches and two hysteretic
       detectors.
     - area, risk
     - The latches, the detectors' hysteresis, the release timer and the ga
       pull network are gone. The floor, the kick mirror, the dvdd detector,
       the regulation detector and the vok timer are new, and the cell holds
       89 devices.
     - wake, ramp, step and nodvdd benches
   * - V11
     - ``make typical`` stopped at the first bench with a missed row, and the
       trim bench printed nothing for 26 minutes.
     - usability
     - ``make typical`` runs every bench and lists the misses at the end. The
       trim bench now takes about 25 s at a nominal corner.
     - ``make typical``

Review of the landed macro
--------------------------

The macro that first met every binding row was read and run again: a
clean-clone run of CI, a new user's run of every bench at the typical corner,
a designer's reading of the netlists with wakes and steps rerun at ss_cold, a
reading of the model, logic, flow and datasheet, and transients that the
benches did not run (other mismatch draws, brown-outs, faster edges, slower
ramps, other ripple tones). The findings W1 to W9 concern the circuit and its
benches, M1 to M5 the model, the controller's bench and the flow. X1 and X3
come from a later reading of the plan's second version and concern the same
start-up and vok.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Wake at ss_cold and 2.7 V: the kick let go while the core OTA's tail
       sat at 1.44 V against its 1.96 V operating point, so the pair was off,
       gb followed vcore through Cc and vref peaked at 1.371 V.
     - design row (wake_peak)
     - The tail is fed from a VEB over a resistor, boosted while the kick
       pulls, and a detector holds the kick until the pair carries half its
       tail. The release then holds until vref falls.
     - wake bench (wake_peak, wake_kick_margin, and the 30 samples at ss_cold
       in wake_peak_mismatch and wake_time_mismatch)
   * - W2
     - The floor held vhalf at 0.70 V at ss_cold, so the pre-regulator aimed
       at 2.91 V from a 2.7 V supply, its pass gate fell to 0 V, and vref
       dipped to 1.160 V on release.
     - design row (wake_peak, wake_time)
     - The follower drives the divider tap through 175k, so at 2.7 V the
       floor asks 2.46 V of vpre at ss_cold, 2.18 V at tt and 1.62 V at
       ff_hot, each above the OTA's need there. The floor is still a
       VEB-referenced level set through vhalf; a target taken from the
       monitor's replica was worked through and needs more than 2.7 V of
       stack (design notes, floor below the OTA's need at tt).
     - wake bench (wake_kick_margin at ss_cold and 2.7 V)
   * - W3
     - Supply step at ss_cold: the pass gate could not follow a 1 us rise,
       vpre jumped to 3.97 V, the slew boost then cut the pass device off and
       vref dipped to 1.095 V.
     - project row (step_low)
     - The second stage of the pre-regulator sinks from a PMOS diode that the
       pass device mirrors, so the pass gate rides the supply. The slew boost,
       the x hold and the starved-pass clamp are gone.
     - step bench (step_low, step_peak, step_up_time, step_down_time)
   * - W4
     - vok stayed high through a 102 mV dip and a 49 mV overshoot of vref in
       the supply step, and the step_vok row (no fall of vok) rewarded it.
     - project row
     - vok also falls on every fast move of vdda through an edge detector that
       restarts the vok timer. step_vok gave way to step_restarts (kicks of
       the start-up) and step_vok_error (vref's error while vok is high).
     - step bench (step_restarts, step_vok_error, step_slow_vok_error),
       brown-out bench
   * - W5
     - ipre kept a resistor-referenced start-up current for good (0.1 to
       0.45 uA) and 4 to 11 uA during the kick.
     - margin
     - The trickle into ipre flows only while the floor is on, and the kick's
       bias only while the kick pulls.
     - iq bench (the active current by block)
   * - W6
     - Core loop 46.0 deg and 10.7 dB at ff_hot; a faster release rang.
     - project rows
     - Cc 36 pF with the 4 uA tail.
     - loop bench (core_pm_spare at least 55 deg, core_gm_spare at least 12 dB)
   * - W7
     - The schematic cells' inner nets carry no wire load.
     - margin
     - Not mended here; each cell's layout replaces the estimates.
     - the drawing of every cell, still to come
   * - W8
     - The lowest rejection from 10 Hz to 10 MHz was 15.4 dB at 282 kHz (ss_cold,
       2.7 V, no load), and 150 to 250 kHz ripple passed to vpre unreduced.
     - project row (psrr_min)
     - The pass gate's diode (W3) and the compensation from the first stage's
       output to its mirror's diode.
     - psrr bench (psrr_min, loaded and unloaded), ripple bench (the 200 kHz
       tone and the mean shift)
   * - W9
     - A pending reason named vpre's sag where the waveform showed the pass
       gate's overshoot.
     - documentation
     - Each pending reason names the mechanism seen in the waveform.
     - signoff/pending
   * - M1
     - The logic bench ran the model's typed-in defaults, and the monitor's
       and dropout's thresholds were never fitted.
     - model
     - The logic bench runs the model bench's own fit at tt; both thresholds
       come from the transistors' vok edges in a slow fall and rise of vdda.
     - logic bench (logic_bench), model bench
   * - M2
     - The model had no DC supply dependence, so trim_yield's three supplies
       were one.
     - model
     - Line terms from the macro at 2.7, 5.0 and 5.5 V and a dropout knee.
     - model bench (trim_yield)
   * - M3
     - trim_yield drew from 12 samples independently.
     - model
     - 30 samples with their covariance, with a one-sided 95% Clopper-Pearson
       bound on the count printed beside the yield.
     - model bench (trim_yield, trim_yield_lcb_pct)
   * - M4
     - model_agreement compared at the temperatures the offset and divider
       laws were fitted to.
     - model
     - Fitted every 15 C from -40 C and compared at the midpoints and the ends.
     - model bench (model_agreement)
   * - M5
     - The flow timed only ss_100C_1v60, and the fast corner's voltage went
       unstated.
     - logic
     - Both slow Liberty files are timed, and the README states the fast
       corner's 1.95 V against dvdd's 1.98 V.
     - flow bench (flow_setup_slow_cold, flow_hold_slow_cold)
   * - X1
     - A floor at vhalf 0.5 V leaves vcore below the OTA's need at ss_cold, so
       a release on the OTA's state could never come.
     - design row
     - See W1 and W2; the kick's headroom over the OTA's need is a row.
     - wake bench (wake_kick_margin)
   * - X3
     - vok low whenever vref is 1.2 mV off contradicts the ripple the
       specification allows.
     - project rows
     - vok means settled since the release, supply in range, out of dropout,
       no restart and no fast edge; the edge detector's threshold sits
       between the ripple and the step.
     - ripple bench (ripple_vok_falls), step bench, datasheet
   * - X4
     - The trim switches' gates climb with vpre through the wake: 51.6 us at
       ss, 125 C, 2.7 V.
     - binding row (wake_time)
     - Open, listed; four attempts are in the design notes.
     - wake bench (wake_time_slow_warm)
