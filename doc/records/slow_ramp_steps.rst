Held step of the 10 ms supply ramp
===================================

The ramp bench runs a 10 ms ramp (tramp=0.01) in two passes. The first pass
takes steps of up to 5 us and stops as soon as vref or vpre passes 0.2 V or
-0.2 V. The second pass runs the whole ramp again with a pulse source whose
edges are breakpoints every ``pace`` (100 ns) from 20 us before that instant,
for 100 us. ngspice cuts its step at each breakpoint, so with the bench's
pace the steps in that window average 21 to 22 ns and the longest is 53 ns.
The peak of vref falls inside the window at every point below. vok rises
later, 0.2 to 3.7 ms after the window, where the step is held short by
ngspice's own error control (about 1 ns at the edge).

The first pass itself lands on a false state at tt (2.7 and 5.5 V) and at
ff_hot (2.7 V), where it stops on vref below -0.2 V, and the held window is
placed from that instant. At ss_cold it stops on vref (2.7 V) or vpre
(5.5 V) rising through 0.2 V, and at ff_hot 5.5 V on vpre.

What was run
------------

Each point is one run of the ramp bench of commit 7f0f463 (its deck and the
circuit are the same at d85bd7d, whose nodeset change does not enter this
bench, which starts from zero with ``uic``), through::

    signoff sim signoff/vref.toml ramp --corner CORNER --samples 0 -j 1 --at tramp=0.01 --at vdd=VDD --at pace=PACE

at tt, ss_cold and ff_hot, 2.7 and 5.5 V, with pace doubled from 50 ns to 6.4 us
(and 25 ns at tt), two runs at a time on a machine shared with CI runs and
two other sessions, so the run times are wall times under that load. The
steps in the window are read from each record. ramp_time (settle_us) read
0 us in every run that gave a figure, because vref settles before the ramp
ends, and ramp_final read 1.1995 V (tt), 1.1987 V (ss_cold) and 1.1949 V
(ff_hot) at every pace. vok_low_before_v (0.29 mV at tt, 0.28 mV at
ss_cold, 0.101 V at ff_hot) and vok_after_fall_v (below 0.11 uV) did not
change with the pace either. vok_rise_us counts from the end of the ramp,
so vok rises before the supply reaches its final value.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - vdda (V)
     - pace (ns)
     - Step in the window, mean and longest (ns)
     - Result
     - ramp_peak (V)
     - vok_rise_us (us)
     - vok_err_mv (mV)
     - Run time (s)
   * - tt
     - 2.7
     - 25
     - 6, 13
     - figure
     - 1.35030
     - -615.2
     - 0.0028
     - 129
   * - tt
     - 2.7
     - 50
     - 11, 27
     - figure
     - 1.35009
     - -615.1
     - 0.0029
     - 90
   * - tt
     - 2.7
     - 100 (bench)
     - 21, 53
     - figure
     - 1.35041
     - -615.1
     - 0.0032
     - 72
   * - tt
     - 2.7
     - 200
     - 40, 107
     - figure
     - 1.35064
     - -615.1
     - 0.0028
     - 64
   * - tt
     - 2.7
     - 400
     - 69, 205
     - figure
     - 1.35087
     - -615.2
     - 0.0028
     - 73
   * - tt
     - 2.7
     - 800
     - 106, 424
     - figure
     - 1.35111
     - -615.1
     - 0.0028
     - 52
   * - tt
     - 2.7
     - 1600
     - 144, 820
     - figure
     - 1.35113
     - -615.1
     - 0.0032
     - 38
   * - tt
     - 2.7
     - 3200
     -
     - no figure (timestep too small)
     -
     -
     -
     - 53
   * - tt
     - 2.7
     - 6400
     - 198, 3200
     - figure
     - 1.35093
     - -615.1
     - 0.0028
     - 38
   * - tt
     - 5.5
     - 25
     - 6, 13
     - figure
     - 1.34973
     - -5350.5
     - 0.0008
     - 123
   * - tt
     - 5.5
     - 50
     - 11, 26
     - figure
     - 1.34962
     - -5350.5
     - 0.0005
     - 87
   * - tt
     - 5.5
     - 100 (bench)
     - 21, 53
     - figure
     - 1.35017
     - -5350.5
     - 0.0008
     - 58
   * - tt
     - 5.5
     - 200
     - 40, 106
     - figure
     - 1.35012
     - -5350.5
     - 0.0002
     - 51
   * - tt
     - 5.5
     - 400
     - 69, 212
     - figure
     - 1.35020
     - -5350.5
     - 0.0008
     - 63
   * - tt
     - 5.5
     - 800
     - 106, 417
     - figure
     - 1.35028
     - -5350.5
     - 0.0008
     - 44
   * - tt
     - 5.5
     - 1600
     - 143, 823
     - figure
     - 1.35027
     - -5350.5
     - 0.0009
     - 35
   * - tt
     - 5.5
     - 3200
     - 178, 1668
     - figure
     - 1.35035
     - -5350.5
     - 0.0008
     - 31
   * - tt
     - 5.5
     - 6400
     - 200, 3370
     - figure
     - 1.35028
     - -5350.5
     - 0.0008
     - 37
   * - ss_cold
     - 2.7
     - 50
     - 11, 27
     - figure
     - 1.32929
     - -590.8
     - 0.0008
     - 92
   * - ss_cold
     - 2.7
     - 100 (bench)
     - 21, 53
     - figure
     - 1.32948
     - -590.8
     - 0.0008
     - 68
   * - ss_cold
     - 2.7
     - 200
     - 40, 107
     - figure
     - 1.32956
     - -590.8
     - 0.0009
     - 78
   * - ss_cold
     - 2.7
     - 400
     - 68, 213
     - figure
     - 1.32967
     - -590.8
     - 0.0009
     - 61
   * - ss_cold
     - 2.7
     - 800
     - 102, 418
     - figure
     - 1.32973
     - -590.8
     - 0.0008
     - 50
   * - ss_cold
     - 2.7
     - 1600
     - 137, 833
     - figure
     - 1.32971
     - -590.8
     - 0.0008
     - 53
   * - ss_cold
     - 2.7
     - 3200
     -
     - no figure (timestep too small)
     -
     -
     -
     - 38
   * - ss_cold
     - 2.7
     - 6400
     - 181, 3408
     - figure
     - 1.32949
     - -590.8
     - 0.0009
     - 48
   * - ss_cold
     - 5.5
     - 50
     - 11, 27
     - figure
     - 1.33070
     - -5323.4
     - 0.0007
     - 92
   * - ss_cold
     - 5.5
     - 100 (bench)
     - 21, 53
     - figure
     - 1.33074
     - -5323.4
     - 0.0007
     - 92
   * - ss_cold
     - 5.5
     - 200
     - 40, 106
     - figure
     - 1.33103
     - -5323.4
     - 0.0007
     - 72
   * - ss_cold
     - 5.5
     - 400
     - 68, 213
     - figure
     - 1.33117
     - -5323.4
     - 0.0006
     - 51
   * - ss_cold
     - 5.5
     - 800
     - 103, 424
     - figure
     - 1.33080
     - -5323.5
     - 0.0006
     - 44
   * - ss_cold
     - 5.5
     - 1600
     - 138, 829
     - figure
     - 1.33040
     - -5323.4
     - 0.0006
     - 54
   * - ss_cold
     - 5.5
     - 3200
     - 164, 1655
     - figure
     - 1.33096
     - -5323.4
     - 0.0007
     - 46
   * - ss_cold
     - 5.5
     - 6400
     - 185, 3200
     - figure
     - 1.33102
     - -5323.4
     - 0.0007
     - 49
   * - ff_hot
     - 2.7
     - 50
     - 11, 27
     - figure
     - 1.20356
     - -677.9
     - 0.0964
     - 129
   * - ff_hot
     - 2.7
     - 100 (bench)
     - 22, 53
     - figure
     - 1.20356
     - -677.9
     - 0.0967
     - 150
   * - ff_hot
     - 2.7
     - 200
     - 41, 107
     - figure
     - 1.20356
     - -677.9
     - 0.0964
     - 126
   * - ff_hot
     - 2.7
     - 400
     - 71, 209
     - figure
     - 1.20356
     - -677.9
     - 0.0966
     - 79
   * - ff_hot
     - 2.7
     - 800
     - 111, 424
     - figure
     - 1.20356
     - -677.9
     - 0.0964
     - 79
   * - ff_hot
     - 2.7
     - 1600
     - 154, 840
     - figure
     - 1.20356
     - -677.9
     - 0.0964
     - 95
   * - ff_hot
     - 2.7
     - 3200
     - 188, 1638
     - figure
     - 1.20356
     - -677.9
     - 0.0964
     - 78
   * - ff_hot
     - 2.7
     - 6400
     - 214, 3338
     - figure
     - 1.20358
     - -677.9
     - 0.0964
     - 104
   * - ff_hot
     - 5.5
     - 50
     - 11, 26
     - figure
     - 1.20316
     - -5397.2
     - 0.1123
     - 119
   * - ff_hot
     - 5.5
     - 100 (bench)
     - 22, 53
     - figure
     - 1.20316
     - -5397.2
     - 0.1069
     - 141
   * - ff_hot
     - 5.5
     - 200
     - 41, 104
     - figure
     - 1.20316
     - -5397.2
     - 0.1060
     - 118
   * - ff_hot
     - 5.5
     - 400
     - 71, 212
     - figure
     - 1.20316
     - -5397.2
     - 0.1024
     - 70
   * - ff_hot
     - 5.5
     - 800
     - 111, 417
     - figure
     - 1.20316
     - -5397.2
     - 0.1104
     - 68
   * - ff_hot
     - 5.5
     - 1600
     - 157, 819
     - figure
     - 1.20316
     - -5397.2
     - 0.1089
     - 83
   * - ff_hot
     - 5.5
     - 3200
     - 187, 1638
     - figure
     - 1.20317
     - -5397.2
     - 0.1131
     - 65
   * - ff_hot
     - 5.5
     - 6400
     - 215, 3200
     - figure
     - 1.20319
     - -5397.2
     - 0.1087
     - 92

What it shows
-------------

The held step has margin. No run up to a pace of 1.6 us, 16 times the
bench's (steps averaging 140 to 160 ns in the window, the longest 840 ns),
landed on a false state or failed, at any corner or supply. Over
that range ramp_peak moved by at most 1.04 mV (tt, 2.7 V: 1.35009 to
1.35113 V), and by at most 0.55 mV between the bench's pace and twice it
or half of it. vok_rise_us moved by at most 0.1 us and vok_err_mv by at
most 0.011 mV at every pace. The figures at the bench's pace are therefore
settled within the rows' resolution (1 mV on ramp_peak, 0.5 us on times),
and so are those at twice and four times it.

The edge is at a pace of 3.2 us (the longest step 1.6 us). There ngspice
stopped with "Timestep too small" 4 to 5 us after the first pass's stop, at
tt and 2.7 V (7.568 ms) and at ss_cold and 2.7 V (8.881 ms), so those runs
gave no figure. At 6.4 us the same two points gave figures again. Past the
edge, whether a run fails changes from one step size to the next, as the
design notes record for steps of 1 to 5 us (transient steps and false
states). No run that gave a figure was refused by the range check. The
bench keeps its pace of 100 ns.
