Design failures
===============

Each note gives what failed, the cause and the fix. All were met on the schematic while the first
cut was built, with ``signoff sim`` on one bench at a time (``openloop`` for the gain and the
bandwidth, ``noise``, ``loop_diff`` and ``loop_test`` for the margins, ``screen``, ``loop_cm`` and
``detector``).

DC gain short at typical
------------------------

The first cut gave about 59.8 dB of open-loop gain at tt (Tian loop gain of 50.2 dB over a
feedback factor of 0.336). The output PMOS at L = 0.18 um had gds/Id of 0.41 /V, so the second
stage gave only 22 dB into Rf + Ri. We moved it to L = 0.35 um, and the gain rose to 67.5 dB.

DC gain short at ss_cold
------------------------

With the longer output PMOS at W = 150 um, o1 fell to 0.37 V at ss_cold and the input pair was
left with 0.18 V, close to triode, so the first stage lost 7 dB and the total was 59.6 dB. We
widened the output PMOS to W = 250 um, which lifts o1 to 0.41 V and gives 64.8 dB at ss_cold.

Common-mode offset from unequal fingers
---------------------------------------

The outputs sat 21 mV above vocm at tt. The CMFB diode was one finger of 4 um and each load two
fingers of 5 um, so the 2.5 ratio did not hold. Both now use 2 um fingers (two for the diode,
five for each load), and the offset is 14 to 20 mV over the corners (``loop_diff`` operating
point).

Output noise above the limit at ss_hot
--------------------------------------

With Cc = 1 pF the output noise was 482 uV at ss_hot against 450 uV. The input pair, the loads,
the sinks and Rz together gave most of it, and their integrated output noise goes as kT/Cc, not
with gm1. We raised Cc to 1.5 pF and lowered Rz to about 700 Ohm, which brought ss_hot to 399 uV
and settling at ss_hot to 57 ns.

Unity-gain bandwidth below the stretch row
------------------------------------------

The larger Cc left the unity-gain bandwidth at 57.9 MHz at ss_hot against the 60 MHz stretch row.
We widened the input pair from 30 to 40 um, which raises gm1 in moderate inversion, and reached
63.7 MHz. Noise fell slightly (flicker) and settling at ss_hot improved to 51 ns.

Start-up detector threshold too high at the cold corners
--------------------------------------------------------

The detector kept pulling o1 down up to an output of about 0.65 V at ss_cold, the bottom of the
output range. We halved the pull-up current with a second long PMOS in series and tripled the
width of the sensing NMOS, which moves the threshold to 0.55 V at ss_cold and 0.36 V at ss_hot
(``detector`` bench).

Filter resistor not a full unit
-------------------------------

The gate-line filter resistor in ``bias`` was drawn at l = 41 um and measured 4.81 kOhm at tt.
The unit length that gives 5.00 kOhm with its head is 42.64 um, which ``bias`` now uses.

Common-mode bench wrote no data
-------------------------------

The first ``loop_cm`` deck compared the mode name as a string in an ngspice ``if``, which ngspice
read as a vector name, so no data file was written and no margin was printed. The deck now walks
an indexed list of mode names.

Screen read a margin from simulator residue
-------------------------------------------

At tt the screening step overshot by 2e-11 of the step, and the post still turned that into a
margin of 76 deg and an error of 0.3 deg. A tester cannot read such an overshoot. The post now
refuses an overshoot below 0.1% of the step, so ``pm_screen`` stands as not measured.

Screening step with nothing to read
-----------------------------------

With 500 uA in each output stage the test-mode margin was 73 to 79 deg, so the screening step
overshot by at most 0.0002% and ``pm_screen`` had no figure at any corner. The second pole sat far
above the crossover. We halved the output-stage current to 250 uA, which lowers gm2 and p2 and
brings the test-mode margin to 61 to 68 deg. The step now overshoots by 1.7% to 6.9%, and the
margin read from it lies within 2.0 deg of the loop-gain margin. Settling, noise and supply
current all improved, and the normal-mode margin stays at 71 deg or more.

Unity-gain bandwidth short again after the current change
---------------------------------------------------------

With the lower p2 the open-loop gain crossed unity at 58.7 MHz at ss_hot. We widened the input
pair from 40 to 50 um, which gave 62.1 MHz.
