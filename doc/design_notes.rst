Design notes
============

Each entry is a failure met while the macro was designed, with its cause and
the fix that was kept. Figures come from development decks run outside the
sign-off benches unless a bench is named.

Core and trim
-------------

Device length out of range
   An nfet_g5v0d10v5 with L = 28 um and a pfet with L = 40 um failed with no
   model bin, because the g5v0d10v5 bins stop at L = 20 um. Longer loads are two
   L = 20 um devices in series.

High-current latch of the core OTA
   With gb low, the copy of the core current in Mrep had no limit. The OTA tail
   grew until the input pair ran out of drain voltage and lost control, and the
   core sat at vtop near 2.1 V. A 600 kohm resistor in Mrep's drain caps the
   copy at about 2.4 times nominal, and the NMOS loads went to 8/40.

Core loop margins
   With a 7.2 pF compensation capacitor the core loop had 34 deg of phase
   margin and 6.6 dB of gain margin at tt, because the mirror poles sit near 0.5
   to 1 MHz. The capacitor from gb to vcore is now 16 pF.

Systematic offset from a long PMOS mirror
   A 4/40 PMOS mirror needed 1.87 V of source-gate voltage, which left -0.57 mV
   of systematic offset and no headroom for the sourcing path. A single 10/20
   device gives -0.19 mV.

Mirror copy for the pre-regulator
   ipre came out at 15.4 uA instead of 12 uA, because the copies run at other
   drain voltages than the reference branch. Mipre was resized.

Local positive loop through Mrep
   The OTA tail first copied Mdrv's current through Mrep. With about 1 Gohm at
   gb, a common-mode imbalance near 1e-4 was enough for the loop gb, Mrep, tail
   to exceed unity, and the Tian probe at vtop read about -177 deg below 1 kHz.
   The tail is now set by a diode and a 1.2 Mohm xhigh_po resistor from vcore,
   cut by a switch in power-down, so gb no longer sets it. Mrep feeds only
   ipre. The return ratio at vtop is now about 55 dB at -0.3 deg at 1 Hz.

Input pair in triode at ff, 125 C with vcore at 5.4 V
   The new tail grows about 4 times from vcore = 2.4 V to 5.4 V, and the 8/40
   loads then needed 1.52 V of gate-source voltage against a 1.54 V tail, so
   vref went to 1.48 V while the start-up held ga low. The loads are 16 um wide.

Trim gate coupling
   The channel charge of the wide trim switches carried vpre ripple into nb,
   which left -12.5 dB from vpre to vtop at 1 MHz. Each gate net in vref_trim
   now passes through about 1 Mohm with 2 pF to vssa, which gives -32 dB.

Reference loop through vhalf
   The path vtop, vhalf, OTA2, vpre, trim gates, nb cost the core loop about
   10 deg and 8 dB near 100 to 300 kHz (tt, 3.0 V: 46.6 deg and 7.9 dB). A
   5 pF capacitor on vhalf (30 kHz with the divider's 1.08 Mohm) restored
   56.7 deg and 16.2 dB. It also delays vhalf by 5 to 10 us, which slows the
   wake-up (see the open items below).

Node count
   158 short R6 units gave about 470 of the macro's 844 nodes, and a 205 us
   wake transient took 5.7 min. Each R6 is now 8 long units of the same width.
   The trim ladder stays built from short units on purpose, because the
   resistor heads are about 5% of a unit and long units would spoil the binary
   steps.

Pre-regulator
-------------

Feed-forward capacitor across R3
   0.3 pF across R3 cut the gain margin to 2.8 to 10.5 dB, and even 40 fF left
   4.6 dB at ss, -40 C, 5.5 V. It lifts the divider's feedback factor at high
   frequency from 0.24 towards 0.8 and moves the crossover to 10 to 80 MHz. No
   feed-forward capacitor is used. Margins are set with Cc = 2.5 pF and the
   110 kohm nulling resistor. Without the nulling resistor the phase margin is
   -1 to -21 deg at every corner.

Undershoot when ga is released
   While the start-up held ga low, the OTA2 output node collapsed to 0 V and
   ga wound up to vdda. After release OTA2 needed about 1.2 us to slew back
   while vpre fell at 0.5 V/us, and vcore dipped to 1.94 V. A clamp for a
   starved pass device (a 1/40 replica of Mpass compared with a copy of the
   OTA2 bias) lifts the output node when Mpass carries only a few uA, so ga parks
   just under the pass device's threshold. The dip is now about 0.09 V. The
   clamp's PMOS needed L = 8 um, because at L = 1 um ga showed 0.4 V relaxation
   swings. The clamp was removed with the gate diode (pass gate behind the
   supply), because ga can no longer wind up to vdda.

OTA2 offset under mismatch
   A 20/2 input pair with 4/2 mirror loads gave 4.5 mV of offset sigma, which
   is 20 mV at vpre. The pair went to 40/2 and the loads to 6/6. A load at W/L
   0.5 with the second stage at W/L 4 then left 4.2 mV of systematic offset at
   ff, 125 C; the second stage is back at twice the load's W/L. The larger pair
   cut the phase margin at ff hot to 42 deg, so Cc went to 2.5 pF and the nulling
   resistor to 110 kohm.

Pass gate behind the supply
   With the Miller capacitor from ga to x and a PMOS current source as the
   second stage's load, ga sat about 1/gm of MN6 above vssa inside the local
   loop's band, so neither a supply edge nor supply ripple reached the pass
   gate. After the 1 us edge from 2.7 to 5.5 V vref dipped to 1.0946 V in
   the step bench at ss_cold. Finding W3 of the review of the landed macro
   reads that waveform: ga lags vdda, vpre jumps to 3.97 V, the slew boost
   then cuts the pass device off (ga at 5.45 V) and vcore falls at 0.3 V/us
   under the core's load. Between 150 and 500 kHz vpre carried up to 4.8 dB
   more ripple than vdda, and the rejection fell to 15.4 dB at 282 kHz at
   ss_cold, 2.7 V with no load (psrr bench; both benches on commit ea1e743).
   Each attempt was run in the step and psrr benches at ss_cold, and from the
   second on in the loop bench at three corners:

   * Both ends of the Miller capacitor bootstrapped: 4.4 pF from vdda to ga,
     and 4.4 pF in series with 80 kohm from vdda to n1, so that the mirror
     takes the capacitor's current out of x. The slew boost and the x hold
     were removed. The lowest vref was 0.809 V, the peak 1.349 V, and vok fell
     twice. ga rose 1.6 V of the 2.8 V edge, because the current injected at
     n1 pulled x to 0 V and the Miller capacitor then loaded ga like a
     capacitor to vssa. The rejection minimum was 17.1 dB at 398 kHz (2.7 V,
     no load), with vpre still 4.2 dB above vdda near 500 kHz. A capacitor
     from vdda cannot move a node that the local loop holds at 1/gm.
   * The second stage's load replaced by a PMOS diode (2/0.5) that Mpass
     (40/0.5) mirrors at 20:1, with the Miller capacitor moved to run from x
     through the nulling resistor to vssa. With 4.4 pF and 20 kohm the phase
     margin was 27.2 to 29.0 deg at ss_cold. With 6.5 pF and 46 kohm it was
     54.6 to 59.2 deg and the gain margin 13.1 to 19.2 dB at the three
     corners, the lowest vref in the step 1.1945 V and the rejection minimum
     38.7 dB at 251 kHz (2.7 V, no load). The wake bench at ss_cold and 2.7 V
     then settled in 40.8 us against 34.4 us, because x had to charge 6.5 pF
     from the start-up's small tail current after power-down.
   * The same diode, with 3.2 pF and 95 kohm from x to n1 in place of vssa.
     The mirror copies the capacitor's current into x, which doubles it, so
     the margins matched the 6.5 pF version (54.1 to 58.8 deg, 13.1 to
     19.2 dB), and x and n1 rise together at a wake, so the capacitor needs
     little charge (35.7 us at ss_cold and 2.7 V). In the fall bench at
     ff_hot, however, vok fell only at vdda = 1.97 V with vref 1.10 mV off,
     against 2.48 V and 0.30 mV before. In dropout MN6 could not pull ga more
     than a diode's source-gate voltage under vdda (ga 1.09 V at vdda 2.45 V),
     so the start-up's regulation detector never saw the pass gate low.
   * Kept: as the third, with the diode's source fed from vdda through MPL
     (40/2 on ipre, which gives up to the bias diode's 10 uA). In regulation
     the diode carries about 1.1 uA and MPL is a small resistance. In dropout
     MN6 sinks more than MPL gives, and ga falls to vssa as it did before.
     MPL's resistance raised the loop gain, so the nulling resistor is
     83 kohm. A pdbi switch holds the diode's source at vdda in power-down,
     where it would otherwise float between two off devices.

   The pass gate now stays one diode's source-gate voltage under vdda on a
   supply step and across the band. The slew boost (MBST), the x hold (MXC)
   and the clamp for a starved pass device were removed, and the second stage
   no longer has a 6 uA load of its own, since MN6 carries only the pass
   current over 21. The loop's gain at 10 Hz fell from 96 to 103 dB to 50.5
   to 64.6 dB, because ga has no voltage gain. At tt, 5.0 V and 27 C the
   pre-regulator's bias is 17.25 uA (diode 10.45, tail 5.81, second stage
   0.99) against 21.58 uA, with 20.59 uA in Mpass, in a development copy of
   the dc bench with a 0 V source in each branch.

   The table compares the clean-clone run of commit 27eb744 (the README's)
   with the benches run on commit 2f719f4 at tt, ss_cold and ff_hot without
   mismatch samples. The rejection minimum is read from the psrr bench's
   sweep between 10 Hz and 10 MHz at 2.7, 3.0 and 5.5 V, with 5 pF and with
   no load.

   .. list-table::
      :header-rows: 1

      * - Row
        - Limit
        - Before
        - After
        - Where, after
      * - step_low
        - at least 1.1 V
        - 1.0946 V
        - 1.1883 V
        - ff_hot
      * - step_peak
        - at most 1.32 V
        - 1.2502 V
        - 1.2054 V
        - tt
      * - step_up_time, step_down_time
        - at most 40 us
        - 20.03, 18.99 us
        - 7.79, 8.21 us
        - ss_cold
      * - rejection minimum, 10 Hz to 10 MHz
        - 20 dB (goal)
        - 15.4 dB
        - 35.6 dB at 398 kHz
        - ff_hot, 2.7 V, no load
      * - psrr_1mhz, psrr_1mhz_unloaded
        - at least 20 dB
        - 30.39, 21.95 dB
        - 50.08, 41.34 dB
        - ff_hot, 2.7 V
      * - psrr_100hz
        - at least 60 dB
        - 116.51 dB
        - 120.29 dB
        - ff_hot, 2.7 V
      * - pre_pm
        - at least 45 deg
        - 52.21 deg
        - 51.37 deg
        - ff_hot, 5.5 V
      * - pre_gm
        - at least 10 dB
        - 12.59 dB
        - 12.83 dB
        - ss_cold, 5.5 V
      * - dropout
        - at most 0.2 V
        - 0.0104 V
        - 0.0092 V
        - ff_hot, 125 C
      * - filter_drop
        - at most 0.1 V
        - 0.0910 V
        - 0.0911 V
        - ff_hot
      * - vpre (trim bench, ss_cold and ff_hot)
        - 2.45 to 2.55 V
        - 2.4983 V
        - 2.5036 V
        - ff_hot
      * - iq_active
        - at most 70 uA
        - 44.43 uA
        - 40.12 uA
        - tt
      * - fall_vok_error
        - at most 1.2 mV
        - 0.416 mV
        - 0.168 mV
        - ss_cold
      * - wake_time
        - at most 40 us
        - 34.44 us
        - 35.68 us
        - ss_cold, 2.7 V
      * - wake_peak
        - at most 1.32 V
        - 1.3572 V
        - 1.3748 V
        - ss_cold, 2.7 V

   The wake was run at ss_cold and tt only. Its peak at tt and 2.7 V fell
   from 1.311 to 1.292 V, while at ss_cold and 2.7 V it rose by 18 mV: the
   pre-regulator now follows the floor's rise about 1.5 us later, until x
   has climbed to MN6's threshold, and then brings vpre up faster, and the
   core overshoots more after the floor is let go. The ramp bench at tt
   peaks at 1.342 V for the 10 ms ramp to 2.7 V (1.350 V before).

Start-up, monitor and level shifter
-----------------------------------

Symbol pin directions
   xschem stopped with exit 10 when a symbol's pins were inout while the
   schematic used ipin and opin. The symbol now carries the same directions.

Monitor hysteresis that followed the ramp rate
   A 200 fF hold capacitor on the comparator node gave 0.18 to 0.25 V of
   hysteresis at 1.75 V/ms. The capacitor is 100 fF and a switched resistor
   sets the static 0.09 V.

Monitor threshold at the hot end
   At 30 to 60 nA the replica's VEB and source-gate voltage fall about
   4.4 mV/C, so the lockout threshold runs from 2.41 V at ss, -40 C to 1.52 V
   at ff, 125 C, against about 1.8 V in the plan. It stays below 2.7 V at every
   corner.

ga detector that never tripped
   A 6x pull-up overwhelmed the 0.42/20 sense device at vref = 1.25 V. The
   pull-up is 2.5x before release and 0.25x after, and the sense device is 2/4.

ga released before the core regulates
   At tt and 2.7 V the ga detector released as soon as it tripped, at vref
   about 0.96 V. vpre then dipped to 2.29 V and vref peaked at 1.378 V. An RC
   timer (8 Mohm and 0.8 pF) now delays the release by about 4.5 us, and the
   release holds once given, so only vref falling below the gb threshold or
   pdi re-arms it. Re-arming on the ga threshold had made a 40 us relaxation
   cycle at ss, -40 C and 5.5 V.

Start-up that held the pass device low
   The first start-up pulled ga low until an RC timer let it go. vpre went
   to vdda meanwhile (5.4 V in a 5.5 V wake), then fell 3 V in about 6 us
   while vhalf still lagged vref behind its 5 pF, and vref overshot to
   1.445 V at tt and settled 59.4 us after pd fell (wake bench on the first
   circuit). The start-up no longer touches ga. While the kick is on, a
   source follower holds vhalf near a VEB, so the pre-regulator regulates
   vpre to 2.5 to 3.4 V from its first microsecond, and a 400 kohm resistor
   adds 4 to 11 uA to its bias. The kick makes gb the diode of a copy of
   Mdrv that sinks a VEB-referenced current of about 8 uA at 27 C. vref
   releases the kick at about 0.8 V and the floor at about 0.95 V (tt), each
   on its own detector, and the floor comes up through a 0.5 pF soft start.
   vok follows on a 1.8 pF timer that starts when the floor is released and
   the pass gate shows the pre-regulator out of dropout, and restarts when
   either is lost. This removed the two latches, the hysteresis of the
   reference detectors, the release timer and the ga pull network, but the
   floor, the kick mirror, the pre-regulator's start bias, the dvdd
   detector, the vok timer and its regulation detector are new, and the
   cell grew from 78 to 89 devices.

Overshoot of the new start-up at 2.7 V
   In development decks of the whole macro (schematic, three corners, 2.7
   and 5.5 V) the wake settled in 20 to 33 us, and its peak stayed at or
   above 1.32 V at 2.7 V. The attempts and what each gave, worst case:

   * kick current set by a resistor to vssa, so it followed vcore: vtop rose
     to 1.43 V under the kick at ss_cold and 5.5 V, peak 1.375 V;
   * the same with the sink referred to the floor's VEB: peak 1.319 V at
     ss_cold and 5.5 V, 1.319 V at tt and 2.7 V;
   * floor and kick released together at about 0.8 V of vref: vpre sagged
     to 2.15 V at tt and 2.7 V as vhalf followed vref down, peak 1.335 V; a
     second detector that holds the floor to about 0.95 V gave 1.301 V at tt
     and 1.327 V at ss_cold and 5.5 V;
   * the floor faded through 15 Mohm in place of a switch: the follower
     still pushed current into vhalf at the end of 200 us and vref read up
     to 4.6 mV high, so the floor must switch fully off;
   * both released at the later threshold: at ff_hot and 5.5 V the kick
     never let go and vref stayed at 0.856 V;
   * a larger kick current (about 11 and 13 uA): peaks of 1.58 and 1.73 V at
     ss_cold;
   * vhalf's capacitor down from 3.5 to 1 pF (kept): settling at ss_cold
     and 5.5 V fell from 37.9 to 20.1 us, and the worst peak moved to
     1.335 V at tt and 2.7 V.

   The remaining overshoot comes after the floor is released at 2.7 V,
   where the floor's target (2.9 to 3.4 V) is above what the pass device
   can give, the pre-regulator sits with ga at 0 V, and recovers as vhalf
   falls to vref/2.

Core OTA tail from the core current
   Feeding the OTA tail from a copy of the core current (through Mrep's
   mirror) in place of the 1.2 Mohm resistor from vcore raised the wake's
   peak to 1.37 to 1.40 V, and one ss_cold wake at 5.5 V ran into a false
   state at 8,330 V. The resistor stays. With the new start-up vcore follows
   the floor's target during a wake, not vdda.

   In the wake bench, run with a development copy that also writes the tail
   current, the tail settles at 2.13, 1.69 and 2.76 uA at tt, ss_cold and
   ff_hot. Its peak during the wake is 1.09 and 1.44 times that at tt (2.7
   and 5.5 V), 1.18 and 1.82 times at ss_cold and 1.05 and 1.03 times at
   ff_hot, with vcore at most 3.37 V (ss_cold, 5.5 V), so the new start-up
   has removed most of the growth. Three tail biases that do not follow
   vcore were then tried, each with regenerated nodesets (wake at three
   corners, loop at three, step at ss_cold, psrr at tt, dc at tt and
   ss_cold with 30 samples):

   * the tail resistor below an NMOS whose gate is a VGS above a VEB, the
     stack fed from vcore through about 5 Mohm: growth at most 1.12 times,
     but the current falls with temperature (2.26 uA at ss_cold, 1.74 uA at
     ff_hot). The wake peaked at 1.320 V at tt, 2.7 V, 1.256 V at tt,
     5.5 V and 1.403 V at ss_cold, 2.7 V (was 1.311, 1.200 and 1.357 V),
     and core_pm went from 50.9 to 45.5 deg at ss_cold (59.6 deg at
     ff_hot). The ramp bench was not run;
   * a resistor from vtop into an NMOS diode, mirrored 4:1 into the tail
     diode: the tail then follows vtop and closes the local loop through
     gb and Mdrv described under local positive loop through Mrep, and the
     loop bench read a negative loop gain at its lowest frequency at every
     corner, so it gave no margin. The wake peaked at 1.390 V at tt and
     took 47.5 us at ff_hot, 2.7 V, and the ramp bench at tt peaked at
     1.379 to 1.429 V;
   * the resistor from vcore kept, with an NMOS in series whose gate is a
     VEB and a long-channel VGS above vssa, fed with half the bias current
     (so that it is a switch at the steady vcore and caps the current above
     it): the steady tail moved under 1% at tt and ss_cold and 1.5% at
     ff_hot, and the growth fell to 1.29 times at tt and 1.42 times at
     ss_cold. The wake still peaked at 1.329 V at tt, 2.7 V (was 1.311 V),
     1.249 V at tt, 5.5 V (was 1.200 V) and 1.341 V at ss_cold, 5.5 V (was
     1.322 V), with 1.353 V at ss_cold, 2.7 V (was 1.357 V). The ramp bench
     at tt peaked at 1.352 V for 10 ms and 1.323 V for 10 us to 2.7 V (was
     1.350 and 1.320 V), and core_gm at ff_hot fell from 10.73 to 10.56 dB.

   At tt and 2.7 V the last attempt grew the tail as much as the resistor
   did (1.10 against 1.09 times), yet its peak rose by 17 mV. The only
   difference in the record is an early lag of its tail (1.20 against
   1.82 uA 3 us after release, equal 1 us later), so the overshoot after the
   floor is let go depends on that timing more than on the growth.
   Every attempt raised step_low above 1.1 V (1.102 to 1.111 V at ss_cold),
   and ota_offset stayed at 0.49 to 0.56 mV (30 samples, whose draw changes
   with the device list). None left every row as it was, so the resistor
   stays.

Pre-regulator bias and supply steps
   With OTA2's bias diode cut from 12 to 3 uA (the plan's budget for the
   block), a 1 us step of vdda from 2.7 to 5.5 V left ga 1.6 V behind vdda,
   vpre followed vdda to 5.44 V, and vref fell to 0.72 V and the macro
   restarted (step bench at tt). At 12 uA the same step still restarted it
   once vhalf's capacitor was 1 pF. A PMOS from vdda to ga whose gate
   follows vdda through 2 Mohm and 1 pF now pulls ga up during a fast rise
   and is off in steady state. At ss_cold that was not enough: ga's rise
   pushed x up through the Miller capacitor, the second stage pulled ga back
   down, vpre reached 5.45 V, the trim gates followed it and vref fell to
   0.81 V. An NMOS on x whose gate is coupled to vdda through 0.5 pF (and
   held at vssa by 1.1 Mohm) keeps x down while vdda rises; in a
   development deck at ss_cold and 2.7 V the lowest vref went to 1.102 V, the
   peak to 1.245 V and the settling to 20.5 us. The 12 uA diode stayed at
   that point, and the attempts below came after these two aids.

   At tt, 5.0 V and 27 C the macro draws 44.4 uA in the iq bench. The split
   below comes from an operating point by Newton from the fitted nodesets in
   a development deck with a 0 V source on each block's supply pins, which
   reads 44.41 uA in all.

   .. list-table::
      :header-rows: 1

      * - Block
        - Current (uA)
        - Plan (uA)
      * - Core branches (Mdrv)
        - 12.22
        - 12
      * - Core OTA (Mrep, bias, tail, output mirror)
        - 6.35
        - 6
      * - Pre-regulator (bias diode 10.45, tail 5.81, second stage 5.20,
          pass replica 0.12)
        - 21.58
        - 12
      * - R3/R4 divider
        - 2.00
        - 2
      * - Start-up and supply monitor (0.73 of it the floor's bias, which
          flows into MFS once the floor is off)
        - 2.26
        - 1
      * - Level shifters and dvdd
        - under 0.001
        - 0

   Three attempts to shrink the diode's share followed, each on commit
   7f0f463 with regenerated nodesets, and each run through the iq bench at
   tt, the step, wake and loop benches at tt and ss_cold, and the psrr bench
   at tt. In each, Mipre was three units of Mnb's size (3.1 uA at 27 C), MPB
   was narrowed so that the tail and the second stage keep their current, and
   RB was lengthened in the same ratio, so the kick adds the same current to
   the tail.

   * MPB 14 um, RB 157 um: 36.49 uA. The tail and second stage fell to 5.36
     and 4.77 uA, step_low fell from 1.0946 to 1.0927 V at ss_cold and from
     1.1093 to 1.1057 V at tt, pre_pm lost about 2.3 deg at 2.7 and 3.0 V,
     and wake_peak at ss_cold and 5.5 V rose from 1.3217 to 1.3221 V.
   * MPB 13 um, RB 169 um, and a PMOS in series with the floor's bias MPF,
     off once the floor is released (start-up 1.53 uA): 36.51 uA, with the
     tail at 5.75 uA at tt. step_low still fell, to 1.0938 V at ss_cold and
     1.1078 V at tt, and wake_peak at ss_cold and 5.5 V rose to 1.3219 V. In
     a development copy of the step bench at ss_cold and 2.7 V the tail
     carried 3.15 uA before the step, against 3.36 uA in the present circuit.
   * MPB 12 um, RB 183 um, with the same switch: 37.39 uA, of which the
     pre-regulator draws 15.27 uA (diode 3.39, tail 6.20, second stage
     5.55). The open rows moved the right way (step_low 1.0952 V, wake_peak
     1.3563 and 1.3216 V at ss_cold), but pre_gm at ss_cold and 5.5 V fell
     from 12.59 to 12.01 dB, wake_time at ss_cold and 2.7 V rose from 34.44
     to 34.48 us and step_up_time at ss_cold from 20.03 to 20.09 us.

   Across the three attempts the lowest vref after the step up followed the
   OTA2 tail current at ss_cold. The third attempt was kept at first. Its
   clean-clone sign-off run (commit 28bf04e) read 37.4 uA, with every other
   worst figure within 1.2 mV, 0.6 dB, 0.6 deg, 0.2 us, 0.7 ppm/C and 0.05 %
   of the present circuit's (clean-clone run of 27eb744) and the same three
   rows open. The crossings run (`make crossings`, commit 2fef191)
   then showed two runs through false states at the crossing ss_hot_2v7
   (ss devices with low resistors and capacitors), where the present
   circuit has none. In its wake at 5.5 V vtop fell to -0.57 V and vref to
   -0.46 V at the release, and in its dropout run at -40 C vpre read
   3.04 V. The cut was withdrawn, so the 12 uA diode stays and
   the gap to the plan is open in the pending list. Both aids were removed
   with the gate diode (pass gate behind the supply), which also removed the
   second stage's own load.

Pre-regulator margins at the pass gate
   Broken at the pass device's gate, where the divider path and the path
   through the core both open, the loop showed no Nyquist turns, a phase
   margin of 51.8 to 56.0 deg and a gain margin of 9.0 to 13.2 dB (9.0 dB at
   ss_cold and 5.5 V). The Miller capacitor went from 2.5 to 4.4 pF and the
   nulling resistor from 110 to 80 kohm, which gave 52.3 to 59.2 deg and
   12.6 to 17.3 dB in development runs of the loop bench. With the gate diode
   the capacitor is 3.2 pF from x to n1 with 83 kohm (pass gate behind the
   supply).

vok pulse during a ramp
   In a 10 us ramp at ss_cold and 2.7 V vok pulsed to 1.56 V as the monitor
   let go at 2.38 V, because the timer's output node had not been charged by
   its nanoamp pull-up yet. A switch holds that node high in power-down.

Logic supply missing
   With dvdd at 0 V the first circuit woke (vref 1.278 V in the nodvdd bench
   at tt) because the pd level shifter's input floats. A 17 Mohm resistor
   and an NMOS whose gate is dvdd now hold the macro in power-down until
   dvdd is up (vref below 0.4 mV, vok below 0.2 mV at ff_hot).

False states at the pass device's turn-on at 5.5 V
   With 5.5 V wakes ngspice threw nodes of the R3/R4 string to kilovolts and
   vpre above vdda. The start-up's 2/0.5 switch pulled ga from 5.5 V to 0 in one
   step, vpre rose 5 V in about 5 ns, and the short 1p41 units of R3/R4 left
   the region where the xhigh_po body resistance is positive (roughly 8 V per
   um of length). R3/R4 are now long 2p85 units, vpre carries 1.8 pF, and the
   ga pull is soft (0.42/20, 2.5 to 13 uA) with a firm hold that joins below
   about 1 V. Rf is four long units in parallel for the same reason.

Simulation
----------

False operating points of res_xhigh_po
   The kit's xhigh_po body resistance is an expression of the voltage across
   it that turns negative at tens of volts. Newton iterations that wander there
   land on false points (vref at 33 V or 9,410 V in the dc bench), and a dc
   sweep of the whole macro failed Newton at every point, with or without KLU,
   rshunt and larger iteration limits. The first benches gave twelve nodesets
   and fell back to ngspice's transient operating point when Newton failed.
   That fallback cost 8 to 30 s a point and landed on false states: two tt
   mismatch samples of the dc bench read 8,270 V and -1.64 V, the dropout
   bench found vpre regulating at 7.66 V (ff_hot, -40 C) and 4.70 V (tt,
   -40 C), and ss_cold samples sat on start-up states near 0.66 V.

Operating points by Newton from fitted nodesets
   Newton from the twelve nodesets failed at ss_cold with a singular matrix at
   an internal node of a trim unit, because every amplifier node it did not
   name started at 0 V. Nodesets of every node, taken from a converged point
   nearby, converge, but they must be close: a step of 47 K in temperature
   or 0.5 V in supply from a converged point already failed, and so did a
   step of one code from 32 to 31 when the ladder and level-shifter nodes
   kept their code-32 values. The nodesets are therefore a generated fit.
   `make nodesets` walks each corner by Newton from the twelve seed values at
   27 C and 5.0 V, one step at a time with a failed step halved, over -40 to
   125 C and 2.7 to 5.5 V, with the code nodes left free, then solves ten
   other codes at nine of those points. `python3 -m rigor_vref.nodesets fit`
   fits all 459 nodes of the macro (the kit's MOS-internal nodes aside) to a
   cubic surface in temperature and supply for each process, with the kit's
   own nfet_g5v0d10v5 threshold shift as the process coordinate, plus linear
   terms in the six trim bits. The median fit error is 1.0 mV and the worst
   0.10 V (the trim level-shifter outputs, whose swing is a product of bits).
   In development runs that include the committed nodeset file, Newton
   converged at 300 of 300 random points of process, temperature, supply and
   code, at every code at 27 C and 5.0 V in each process, and at the eight
   extreme points (-40 and 125 C, 2.7 and 5.5 V, codes 0 and 63) of each
   process, the code-63 point at 125 C and 2.7 V aside (see code 63 in
   dropout). Each op takes about 0.3 s. Every deck sets
   the temperature of the fit with `alterparam nodeset_temp`, moves a code or
   a supply with `alterparam` and `reset`, and runs with
   `optran 1 0 0 0 1u 0` and `set strict_errorhandling`, so a failed Newton
   stops the run with no figure. Every operating point and transient record
   is written out and refused when a node of the macro leaves the rails by
   more than 0.3 V.

Trim code source in a transient operating point
   The harness's code source carried a constant pwl form besides its dc
   value. When ngspice fell back to its transient operating point, that
   transient used the pwl value (the deck's starting code), so reads of other
   codes came back at mid code and the production trim rejected 50 of 90
   samples for a flat step. The source is now a plain dc value set through
   the `code` parameter, and no operating point comes from a transient.

Transient steps and false states
   A 205 us wake with ``tran 10n 205u`` took about 5 minutes at tt, because the
   print step caps the time step, and a 10 ms ramp at tt and 2.7 V ran away to
   8,235 V from about 7.6 ms while ramp_time still read as met. With the
   trapezoidal rule, steps of 50 and 100 ns threw the 5.5 V wake at tt to vpre
   -1.1 V and vcore -1.9 V during the start-up kick; 20 ns was clean. The
   transient benches now use gear integration and a step limit sized from
   their rows (50 ns for wake and the 10 us ramps, 1/100 of a period for the
   ripple tones), and every record is refused when a node leaves the rails.
   In the 10 ms ramp, steps of 1 to 5 us across the start-up still landed on
   false states at ss_cold and ff_hot (vtop at 43 V, then at -452 V), and
   whether a given step passed changed from one step size to the next. That
   ramp now runs twice: a first pass with long steps finds the start-up, and
   the second places a breakpoint every 100 ns from 20 us before it, for
   100 us, which holds the step to about 21 ns (53 ns at most). Breakpoints
   up to 16 times further apart gave no false state and moved ramp_peak by
   at most 1.04 mV at any corner or supply, and at 32 times two runs at
   2.7 V stopped with too small a timestep (held step of the 10 ms supply
   ramp, in the records). Halving every step limit moved settle_us by at
   most 0.075 us and the vref figures by under 0.1 uV.

Code 63 in dropout
   The nodeset walks of every corner failed at 125 C, 2.7 V and code 63, and
   so did the dc bench at the crossing ff, 125 C, 2.7 V. At code 63 and
   125 C vref is 1.296 V, so the pre-regulator asks for a vpre of about
   2.70 V, and the pass device drops out: Newton walked in temperature at
   code 63 from 110 C reached vpre 2.691 V, ga 0.12 V and vok low at ff,
   with vref unchanged from 3.0 V, while a walk down in supply at 125 C
   failed between 2.75 and 2.7 V, and the jump from code 32 failed. The
   walk now reaches a code that fails from code 32 in steps of temperature
   at its own code from 27 C. Fitted on the smooth surface, the three
   dropout points spread 1.1 V of error into ga and 1.7 V into the vok
   timer, so the fit gives them terms of their own, weighted by a share
   that rises from 0 to 1 as the vpre asked for (a fit of vpre to the
   points that regulate) comes within 30 mV of the supply. The fit error
   stays at a median of 0.91 mV with or without those points, and the
   operating points of the dc bench at tt, ss_cold and ff_hot did not move.

Power-down operating point
   From all nodes at 0 V, Newton failed with a singular matrix in the
   power-down state at tt and ss_cold, and gmin stepping at ff_hot and
   5.5 V landed on nb at -0.38 V, from which the wake latched with vtop
   climbing to the supply. `make nodesets` now also walks the power-down
   state at each corner (gmin and source stepping allowed there, each point
   refused if a node is 0.1 V outside the rails) into
   benches/nodeset_pd.spice, and the wake, iq and pd benches reach their
   first point by Newton alone from it.

Transients that leave power-down
   With gear integration at the default trtol, wakes at ss_cold and 5.5 V
   with step limits of 50, 20 and 10 ns landed on false states as pdi fell
   (vpre at -2.1 V, then vtop at -216 V). trtol=1 with a 50 ns limit cleared
   every case tried, and at the other five points of three corners and two
   supplies the settling and peak moved by at most 0.1 us and 1 mV against a
   10 ns limit at the default trtol (development decks).

Nodesets after a redraw
   The extracted core and ladder name their inner nets by position, so a
   nodeset file that named them broke every deck after a layout change. The
   fit now leaves the drawn cells' inner nets out (their ports stay in), and
   a walk that cannot start from its fixed seed starts from the last point
   of a 250 us wake.

Code table from a stepped transient
   A first trim bench read the 64 codes from one transient with 12 us per
   code. Its steps ran from -0.7 to 4.6 mV with a pattern that followed the
   number of bits that toggled, because the trim gates' RC and the vhalf lag
   had not settled, and the production trim rejected the part. The table is
   now read from operating points.

Device currents in a transient
   The iq bench splits the active current by block from ngspice's
   savecurrents vectors. In a transient the kit's BSIM4 devices serve only
   the drain current (the source, gate and body vectors come back empty),
   and a PMOS drain current reads positive out of the drain. The split
   therefore counts each MOS by its channel current alone and refuses the
   run when the blocks and the supplies disagree by more than 0.05 uA or
   0.2 %, which the missing gate and junction currents stay well under
   (3 nA at tt).

Model and controller
--------------------

Model off by 1.4 mV at 125 C
   The first fit of the Verilog-A model took the core's pair from five block
   temperatures and read the ladder's resistance in place from Q2's current.
   At tt its vref sat within 0.12 mV of the transistors' from -40 to 95 C,
   but 0.24 mV low at 110 C and 1.43 mV low at 125 C (development run of the
   model bench). The macro's vtop at 125 C agreed with the bare core block to
   13 uV, so the miss was in the model: the current into R2B and the current
   out of R1 differ by 11.4 nA at 125 C (under 1.2 nA below 70 C), which the
   trim switches' junctions leak to the substrate. Q2 then carries 0.14% less
   than the resistor ratio says and dVEB reads 48 uV low. The bench now
   samples the block at 95, 110 and 125 C as well, the model carries the
   leakage as a floor plus a junction's exponential (about 11 C to e), and
   the mid-code error fell to 0.06 mV.

Model off at the ends of the trim
   With the leakage in, codes 0 and 63 still missed by up to 0.4 mV and
   0.36 mV, while mid code met 0.06 mV. At 27 C the core's block gave an
   emission of 1.0153 at code 0 and 1.0168 at code 63: dVEB grows faster
   with the current ratio than with the area ratio (about 1.031 against
   1.016), and the segments of the ladder lose about 0.8% from 27 to 125 C
   where the model had held them fixed. The block now runs at codes 0, 32 and
   63 at each temperature, the model separates the area term (nf) from the
   current-ratio term (nq) and takes the single device's slope from the three
   currents (nv), and the ladder alone is read at every temperature for its
   segments' law. Codes 0 and 63 then met 0.26 mV and 0.10 mV in a
   development fit.

Block sweeps under the sign-off's ngspice settings
   The core block's sweeps of vtop in 0.25 mV steps took 28 s each under
   signoff (ngbehavior=hsa in its spice init) against about 4 s in a plain
   ngspice, so the block runs took four minutes. The balance is now read on
   a parabola through the three samples about it from a sweep in 10 mV steps;
   on the same data this lands within 0.15 uV of the fine sweep read on
   straight lines. The ladder is swept over all 64 codes at 27 C only, and
   read at code 0 and each bit elsewhere. The mismatch samples, the wake,
   the block, macro and rejection runs and the yield tables run three
   single-threaded ngspice runs at a time.

Mismatch copies in one deck
   Sixteen mismatch copies of the macro and the ladder in one deck took 11.6
   minutes for one operating point. The twelve samples now run as twelve
   small sessions with their own seeds.

Ladder gates of the mismatch samples
   The first mismatch samples set the ladder's gates with `alter` before
   the `reset` of each operating point, which undoes an `alter`: every code
   read the code-0 resistance, so the segments' spreads came out as zero.
   The gates then became parameters set with `alterparam`, and every code
   paid a `reset`, which parses the kit's files again: one sample of seven
   operating points took 21.3 s, against 7.5 s for the same deck with one
   `reset` at code 0 (the deck's own gates) and the other codes set by
   `alter` on the gate sources, with every read the same to the digits
   ngspice prints (mismatch seed 1 at tt, both decks run side by side). The
   samples now run that way, which pays for thirty samples in place of
   twelve.

Trim gates in the block runs
   The trim's level shifters invert, so a switch gate is high for a code bit
   at 0. The first ladder block drove the gates with the code itself and read
   its table reversed (code 0 as the longest ladder); the block now drives the
   complement and reads the table through it.

Supply rejection of the model
   With a shelf for the pre-regulator, the filter's pole and a shelf for the
   core, the model read 7.4 dB too much rejection at 100 Hz and 23 dB too
   little at 1 MHz (5 V, tt). The core's leak from vcore to vtop rises to
   -15 dB near 100 kHz and falls again to -28 dB at 1 MHz, so the core's
   section is now a shelf followed by a pole (about 53 kHz), fitted from 100
   Hz, the lowest frequency of a rejection row. At 125 C the core's response
   already rises at 100 Hz, where a floor read from the lowest point came out
   negative and stopped the fit; floor and corner are now searched together.
   The floors follow supply and temperature from fits at 5.0 and 2.7 V and at
   -40, 27 and 125 C, on the supply's departure from its own level, so the
   law adds no false gain at a supply away from 5 V.

Model without a supply law
   The model's vref did not move with a DC sweep of vdda, and its supply
   monitor cut vref and vok together at a typed-in 2.45 V. On a slow fall
   and rise of the transistors' supply at tt (2.7 to 1.7 V and back at
   1 V/ms, 500 ns step, development deck) vok fell at 2.489 V as the
   pre-regulator entered dropout, vref stayed up to 1.976 V and then
   collapsed, came back at 2.061 V on the rise, and vok rose again at
   2.582 V. The model now has a monitor and a dropout detector, each with a
   falling threshold and a hysteresis fitted from such a record, and a
   static supply law. The same record shows vref in dropout 1 mV lower on
   the rise than on the fall at 2.45 V (1.19885 V against 1.19981 V), so
   the fitted knee follows the fall. The rising dropout threshold depends on
   the record's pace: vok rose at 2.582 V at 1 V/ms and at 2.665 V at 2 V/ms
   (model bench), which puts the transistors' exit from dropout near 2.499 V
   and their vok timer after it near 83 us, against the 64 us that the wake
   gives tvok. The model's vdrophys is fitted at the bench's 2 V/ms, close
   to the 2.7 V/ms of the logic bench's dip.

Dropout knee in the rejection at 2.7 V
   The first knee was a sum of softplus hinges. Their tails still had slope
   at 2.7 V, about 3e-5, against the transistors' 126.7 dB of rejection at
   100 Hz there, and psrr_100hz_2p7v_27c_err_db read -42.3 dB (model bench,
   replayed on the transistor runs of one bench run). Each hinge is now zero
   above its knot, a parabola for one width below it and straight beyond,
   and the error read +0.34 dB. The earlier -0.66 dB at that point came
   partly from the old monitor: its 20 mV tanh, 0.25 V below 2.7 V, still
   fed 2e-7 per volt into the settle state, which is 1 dB there.

Hysteresis that switched early
   The monitor's and the dropout detector's states feed their own
   threshold. With a 1 mV edge and 30 to 80 mV of hysteresis, that feedback
   made each detector snap about 2.5 edge widths before its threshold: the
   model's four edges on the supply record fell 1.9 to 2.7 mV from the
   transistors' at 2 V/ms. The threshold now moves only once the state has
   passed half way, and the edges agree within 1.1 mV.

Knee knots below the fitted record
   The knee's lowest knot sat on the monitor's fall, below the part of the
   record that is fitted (20 mV above the collapse), so its hinge was zero
   on every point and the fit stopped on a rank-deficient matrix. The knots
   now start one spacing above the fitted range's bottom.

Logic bench on the fitted card
   With the card's dropout thresholds (2.479 V falling, 2.537 V rising at
   tt) the dip's vok came back at 433.1 us and ready at 473.7 us (logic
   bench at tt), 1.3 us before the old schedule's power-down at 475 us,
   which the events before it do not move. The schedule from the power-down
   on moved 85 us later, and the dip now goes 0.1 V below the supply at
   which the card's vok falls.

Wake of the model at tight tolerance
   The model's wake at reltol=1e-9, the tolerance of its operating points,
   ran for over two minutes; it now runs at reltol=1e-5 with a 20 ns step
   limit, in about a second.

Fast supply dips in the logic bench
   The logic bench first dipped vdda in a few microseconds. The model's
   rejection then moved vref outside 1.2 mV of its final value while vok
   was still high, so the bench saw a ready that was right by the
   controller's rules and wrong by the check. The dips now take 120 us, so
   the bench judges the controller and not the macro's transient rejection,
   which the step and ripple benches judge on the transistors. One fault is
   known not to be caught by the bench: ready's next state without the
   synchronised vok; the count then restarts one clock later and ready falls
   a clock late, and the model's vok does not dip for less than a clock
   while vref is out of its band.

Release on the core OTA's state
-------------------------------

Figures in this section come from development decks: the wake, step and
loop decks of `signoff sim` at 2.7 and 5.5 V, rerun with edited netlists and
the nodesets of commit ea1e743 (new nodes start from 0 V), then from the
sign-off benches once the nodesets were regenerated.

Kick let go with the OTA off
   In the wake at ss_cold and 2.7 V the kick and the floor let go together
   at 22 us as vref crossed both detectors, with the OTA's tail at 1.70 V
   against its 1.96 V operating point, and vref peaked at 1.337 V. The tail
   is now fed from a VEB over a resistor (Qt, Mtd, Mts and Rt, biased from
   vcore through 5 Meg, so it moves with the log of vcore only), the kick
   boosts it 4.5 times so it follows na, and a detector (a quarter copy of
   Mpb against half of the xa load) holds the kick until the pair carries
   half its tail. The peak at ss_cold and 2.7 V fell to 1.215 V.

Kick that re-armed on the tail detector
   With the kick set by vref and the tail detector alone, a dip of the tail
   after the boost ended pulled the kick again. At ss_cold and 5.5 V and at
   ff_hot and 2.7 V the macro then cycled between kick and release for the
   whole 200 us record. The release now holds until vref falls below the
   kick detector (MNL11d and MPL11d on kickb), so the tail detector gates the
   release only.

Floor below the OTA's need at tt
   To keep the pre-regulator out of dropout during the floor at ss_cold and
   2.7 V (vhalf held at 0.73 V asks 3.0 V of vpre), the follower was made
   weaker (MFL 1/4) and its diode wider (MVG 16/1). The floor then fell to
   0.52 V at ss_cold and to 0.41 to 0.49 V at tt and ff_hot, vpre to 1.8 to
   2.0 V at tt, below the OTA's need there, and the wake at tt and 2.7 V
   stayed near vref 0.8 V with the floor switching on and off. The follower
   and its diode keep their first sizes. A bench of the floor alone showed
   why a VEB floor is hard to hold in a window of 2.25 to 2.5 V of vpre at
   every corner: the VEB and the follower's gate-source voltage fall about
   2.2 mV/C together, which R3/R4 multiplies by 4.17, and the floor's bias
   from the monitor moves it by 0.1 to 0.3 V over the supply range. The
   floor that was kept is under floor in a window, below.

Slow final approach
   After the kick lets go the last 50 mV settle with a time constant of
   about 5.5 us (ff_hot, 2.7 V). With vhalf replaced by a fixed 0.5975 V in
   a development deck the same wake settled in 22.9 us against 33.4 us, so
   the tail comes from the path vref, vhalf, vpre, vcore back into the
   core, not from the core loop alone. Doubling the tail current (Rt 84 to
   42 um) took 1 to 4 us off the settling; a stronger kick (RK 8 to 5.3 um)
   and a 0.25 pF soft start (CVG 16 to 11 um) took 1 to 5 us more.

Core loop margin and the tail current
   The faster release needs margin to spare in the core loop. With the tail
   at 2 uA and Cc at 24 pF the loop read 61.3 to 63.0 deg and 12.7 to
   22.6 dB at every corner and supply; with the tail at 4 uA the same Cc
   gave 45.4 deg at ss_cold and 2.7 V and 47.3 deg at tt. Cc is now 36 pF
   (135 um square), which gave 56.1 deg at ss_cold and 60.5 deg at tt at
   2.7 V and a wake of 35.7 to 37.2 us at 2.7 V, against 29.3 to 34.6 us
   with 24 pF.

g1 coupled to pd
   A 0.2 pF capacitor from the bias line g1 to pd, meant to bring the bias
   up faster on a wake (0.5 to 1.5 us earlier), held g1 while vdda fell in
   the 1 us step from 5.5 to 2.7 V at ss_cold. The monitor locked, the
   macro went through power-down and restarted (vref at -0.05 V, settling
   in 34.5 us, step_restarts 1). Without the capacitor the same step gave a
   lowest vref of 1.1035 V and no restart. It was removed.

vok on fast supply edges
   A first slew detector on vdda (0.5 pF into 1.5 Meg with an NMOS for a
   rising edge, 0.5 pF from 2 Meg with a PMOS for a falling one) restarted
   the vok timer while vdda moved faster than about 1 V/us. Its own RC
   (about 1 us) was as long as the step bench's edge, so it tripped half-way
   into the edge: in the whole run of commit 1d53333 step_vok_error read
   9.7 mV at ss_cold and 6.4 mV at tt. The detector now senses vdda through
   a capacitor onto a node held by a resistor at the gate voltage of a
   diode that carries 1.2 uA from the pre-regulator's bias, and two devices
   of the diode's size compare that node with 10 times and a tenth of the
   diode's current. A move of vdda of about 0.1 V either way within the RC
   trips one of them. With 0.2 pF into 560k (0.1 us) the step bench read
   0.08, 0.18 and 0.74 mV at ss_cold, tt and ff_hot, but a collapse of
   0.3 V/us in the brown-out bench, slower than that RC, was caught only by
   the dropout detector at vdda 1.93 to 1.98 V, with vref 3.7 to 6.8 mV off.
   With 1 pF into 3 Meg (3 us) and the falling comparison at a nineteenth of
   the diode's current, the collapse read 1.96 mV at ff_hot, where the
   threshold is highest; at a sixth the collapse read 0.23 mV but the
   200 kHz tone of the ripple bench dropped vok twice at ss_cold. A tenth
   read 0.63 mV at ff_hot with no fall under any tone at the three corners
   (development decks).

Restart after a fast brown-out
   With vdda collapsing to 1.2 V for 20 us and back in 5 us, vcore held about
   1 V on Cf while the monitor held the macro in power-down, and the gate of
   the core's drive device sank to 0 V because the power-down switch from
   gb to vcore does not conduct with 1 V across it. On the return vcore rose
   1.4 V in 2 us with gb behind it, and vref peaked at 1.564 V (brown-out
   bench, ss_cold). An NMOS now empties Cf in power-down, so the return
   starts from 0 V as a wake does, and the peak read 1.216 V. A 4/0.5 switch
   stopped the dropout bench at the crossing of ss transistors with low
   resistors at -40 C (a supply sweep from 5.0 to 2.35 V) with too small a
   timestep near 2.37 V; a 1/2 switch passed that sweep, and the 5 us
   brown-out then peaked at 1.204 V at ss_cold (development decks). The
   next crossings run stopped the same sweep at the crossing of ss with
   2.7 V and low resistors at -40 C, again near 2.37 V, and with no discharge
   switch at all it passed: the sweep ran to 2.35 V, below the monitor's
   lockout at ss and -40 C (2.41 V), where the macro is about to go into
   power-down, and the failure moved with any change of the netlist. The
   dropout bench now stops at 2.45 V, above the lockout at every corner as
   its comment meant; the dropout figures moved by under 5 uV (development
   decks of both crossings). The 1/2 switch in turn stopped the first,
   long-step pass of the 10 ms ramp at tt and 5.5 V with too small a
   timestep as the monitor flipped (clean-clone CI run of commit 1fd1a09),
   where the 4/0.5 switch had passed every ramp (whole run of commit
   b2fcfad). A probe that ended that pass as the monitor began to let go
   mended tt but fired long before the release at ss_cold, where the
   monitor's bias is not yet up at 1.3 V. The 4/0.5 switch is back, with the
   dropout bench stopping above the lockout; the crossings record was made
   with the 1/2 switch.

Floor in a window
   Three floors were tried against the window of 2.25 to 2.5 V of vpre at
   ss_cold and the OTA's need plus 0.1 V at the other corners, with the
   floor read as vhalf x 4.17 while vref is still under 0.3 V in the wake
   bench at 2.7 V (development decks):

   * the follower weaker and its diode wider (MFL 1/4, MVG 16/1): 0.52 V of
     vhalf at ss_cold, 0.41 to 0.49 V at tt, where the wake stayed near
     vref 0.8 V (floor below the OTA's need at tt, above);
   * a 100 or 60 um resistor under the follower's diode, whose
     supply-derived current adds a term that rises with temperature: 2.73
     and 2.77 V of vpre at ss_cold, 2.37 V at tt, 1.92 and 1.85 V at ff_hot,
     with wakes of 35.6 to 38.8 us;
   * the follower into the divider tap through a resistor: with 135k, 2.54,
     2.25 and 1.67 V, and with 175k (kept), 2.46, 2.18 and 1.62 V, against
     2.76, 2.49 and 1.81 V before. The wakes at 2.7 and 5.5 V took 28.2 to
     35.7 us with peaks of 1.241 V at most.

   A target taken from a replica of the OTA's need was worked through as
   well: a PMOS diode, a VEB and an NMOS diode whose gate-source voltage
   cancels the follower's come to 2.9 V at ss_cold, above a 2.7 V supply, so
   the replica cannot drive the floor through a divider there.

Rows added with the release on the OTA's state
----------------------------------------------

The brown-out, step, ripple and psrr rows below were first run on the circuit
of commit ea1e743 (single-bench runs, `signoff sim signoff/vref.toml BENCH
--corner CORNER --samples 0`), where each missed. The fixes are described
above and under pass gate behind the supply; the figures after them come
from the whole run of commit b2fcfad (`make check`, 20 min 50 s).

vok high through supply steps
   vok stayed high while vref left its final value by 90.2 mV after the 1 us
   step up and 43.2 mV after the step down (tt), and by 18.1 mV with 10 us
   edges. vok fell only on the monitor, dropout and the kick, none of which a
   full-range step reaches. With the pass gate's diode the step moves vref by
   3.3 to 5.9 mV, and with the edge detector step_vok_error reads 0.21 mV
   and step_slow_vok_error 0.35 mV at worst (ff_hot, 2.7 V).

vok high through a fast brown-out
   With vdda falling from 2.7 to 1.2 V in 5 us, vref sagged by 5.2 mV (tt)
   and 6.4 mV (ss_cold) while vok was still high; vok fell with vdda at 1.94
   and 1.83 V. brownout_vok_error now reads 0.63 mV at worst (ff_hot).

Overshoot on a slow return from a brown-out
   As vdda returned from 1.2 to 2.7 V in 1 ms, the kick pulled with vpre at
   the supply and the core OTA without headroom, and vref peaked at 1.782 V
   at ss_cold and 1.340 V at tt. With the release on the OTA's state the
   peak reads 1.215 V at worst (ff_hot), and the 5 us return 1.216 V at
   ss_cold once Cf is emptied in power-down (restart after a fast brown-out).

Rejection between 100 kHz and 1 MHz
   The lowest rejection from 10 Hz to 10 MHz was 15.4 dB at 292 kHz (ss_cold,
   2.7 V, no load). With the pass gate's diode psrr_min reads 38.5 dB at
   worst (ff_hot, 2.7 V, no load), and the 200 kHz tone of the ripple bench
   44.2 dB.

Wake overshoot under mismatch
   In the 30 fixed-seed samples at ss_cold and 2.7 V vref peaked at 1.299 to
   1.402 V and 25 samples exceeded 1.32 V. The samples now peak at 1.219 V
   and settle within 35.1 us at worst.

Offset with the larger tail
   With the OTA's tail at 4 uA the input pair moves further from weak
   inversion, and ota_offset rose from 0.508 to 0.706 mV (sigma of 30
   samples, ff_hot); a PTAT trim turns offset into drift, and drift_mismatch,
   which is reported, reads 66.4 ppm/C at worst (ss_cold, sample 24) against
   55.0 ppm/C before. The 2 uA tail kept the offset but slowed the wake to 36
   to 39 us at 2.7 V (core loop margin and the tail current, above).

Open items
----------

These stand in the pending list. The figures come from the whole run named
in the README.

Active current over the plan's budget
   The macro draws 47.9 uA at tt, 5.0 V and 27 C against the plan's 33.5 uA
   (iq_active, whose limit is 70 uA, is met). By the iq bench's split the
   core OTA takes 10.9 uA (6.4 uA before; its tail went from 2 to 4 uA for
   the wake) and the start-up 5.7 uA (2.3 uA before; the edge detector's
   bias is 1.2 uA of it), while the pass gate's diode took the pre-regulator
   from 21.6 to 17.0 uA. The three earlier cuts of the pre-regulator's bias
   are under pre-regulator bias and supply steps.

Slow wake at slow transistors with high resistors above -40 C
   At ss with high resistors and capacitors the wake takes 51.6 us at 125 C
   and 2.7 V, 45.2 us at 125 C and 5.5 V and 41.6 us at 27 C and 2.7 V
   against 40 us (row wake_time_slow_warm), and 43.3 us at the crossing of ff
   transistors with high resistors (27 C, 2.7 V, crossings record). The
   switches' gates take their high level from vpre, which follows vref
   through vhalf, so they climb about 0.6 V while vref makes its last 25 mV.
   The channel charge of the eleven wide switches, not their resistance,
   slows the approach. A 100 mV step of an ideal gate rail at ss, 125 C and
   2.7 V moved vref by only 0.12 mV at its end, but by 7.7 mV for some 10 us
   on the way, because the charge enters the ladder beside nb, the core OTA's
   input, so a rising rail acts as an input offset while vref settles. With
   an ideal rail held at its final value from power-down the same wake took
   32.7 us, and with the rail's movement scaled to 0.2, 0.33 and 0.5 of
   vpre's it took 33.8, 38.6 and 42.6 us. The figures come from the wake,
   ramp, psrr, loop and model decks of `signoff sim` rerun with edited
   netlists.

   Attempts, none kept:

   * Dummy switches of the same device on the same gate nets, with their
     channels on na, cancel the charge at the OTA's other input. With 3.0
     times the switches' width the wake at 125 C took 30.1 us. The window was
     narrow (2.5 and 3.5 times gave 44.8 and 47.3 us), and the dummies turned
     on before the ladder did, so vref peaked at 1.81 V at ss_cold and 2.7 V
     and at 1.52 V at tt.
   * A gate rail of its own: an nfet diode over a pnp, so that an on switch
     has the diode's overdrive over the ladder's VBE. Fed only a copy of ipre,
     it charged the gate filters in tens of us, the ladder stayed open early
     in the wake, and vref went to 2.3 to 2.5 V.
   * The same rail charged from vpre while the kick pulls passed the wake
     (32.7 us at 125 C). Fed from ipre, whose current carries vdda through its
     mirror's output resistance, it took psrr_100hz from 115 to 73 dB at tt
     and 5.5 V. Fed from a copy of the core OTA's tail reference, the slow
     10 ms ramp at tt peaked at 1.39 V, because the rail sagged 0.2 V below
     its level as the gate filters, not yet charged after the short kick of a
     slow ramp, drew from it. Holding the charge while the pre-regulator was
     in dropout cured that ramp but slowed the wake at ss_cold and 2.7 V from
     28.2 to 35.4 us.
   * The rail fed 3 uA from a VEB reference of its own on vpre, with the
     charge from vpre held about 2 us past the kick by a weak pull-up and
     0.5 pF, met every wake: 30.4 us at ss, 125 C and 2.7 V, 23.0 us at
     ss_cold and 2.7 V, and 24.5 us at tt. The whole `make check` of that
     circuit (commit 1af4644) missed three rows that the present circuit
     meets: ramp_peak 1.464 V at ss_cold in the 10 ms ramp to 5.5 V, where
     vref overshot during the start-up at 2.41 V while the rail still sat at
     vpre (1.42 V with a four times stronger charge switch and 2 pF on its
     gate, 1.22 V with the gates on vpre in the same deck); pre_gm 9.47 dB at ss_cold and 5.5 V,
     with the rail's 4 uA on vpre; and trim_error_mismatch at tt sample 21,
     rejected by the production trim at the step from code 31 to 32 (1.19 mV
     against a slope of 2.38 mV); with the lower gate level a switch
     measured about 40 ohm and the ladder's worst step error was 0.08 to
     0.15 LSB (0.014 to 0.019 LSB before, ladder bench). The circuit went
     back to the gates on vpre.

   The fourth attempt failed on the start-up at low supply, the
   pre-regulator's margin and the ladder's linearity, not on the wake. A gate
   rail that also meets those, or switches with less channel charge on the
   OTA's input, is still to be found.
