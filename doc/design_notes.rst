Pomelo design notes
===================

These notes keep the first runs of the design and each design failure met,
with its cause and fix. Every figure names the deck that made it. The decks
under ``benches/design`` are block benches run by hand with ngspice from that
folder; they are not part of CI.

First runs
----------

Follower gm against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck ``benches/design/gm_temperature.sp`` (tt, PTAT current, devices and
currents of the first-cut sections). Each gm is normalised to its value at
27 C.

=============================== ======= ====== ======
device                          -40 C   27 C   85 C
=============================== ======= ====== ======
section 1 follower, 160/0.15    0.884   1.000  1.066
section 2 follower, 10/0.15     1.049   1.000  0.985
section 1 feedback pfet, 400/0.18 0.989 1.000  1.010
section 1 m = gm_p/gm_n         0.904   0.809  0.765
=============================== ======= ====== ======

The wide, weak-inversion follower of section 1 loses gm at -40 C, while the
dense follower of section 2 gains it, so one PTAT current cannot hold both.
Section 1's m drifts by +11.8 % and -5.3 % about 27 C. Section 1's Q is
insensitive to m, but section 2's is not, so each bias line needs its own
temperature slope ahead of its DAC bank.

Section 1 HD3 against follower Vgs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck ``benches/design/sect1_hd3.sp`` (ss, 1.71 V, -40 C, PTAT bias stand-in,
400 mVpp differential at 80 MHz through 100 ohm, section 1 loaded by section 2).
The follower width is swept in fingers of 10/0.15. The HD3 is taken at
section 1's output, where it equals its share at the filter output.

======= ========== ============== ==========
fingers Vgs (V)    min of x (V)   HD3 (dBc)
======= ========== ============== ==========
4       0.755      0.099          -40.5
8       0.722      0.125          -37.7
16      0.692      0.151          -36.0
32      0.665      0.175          -34.8
64      0.639      0.199          -33.9
======= ========== ============== ==========

The same deck at tt, 1.8 V and 27 C gives -42.3, -40.0, -38.4, -37.3 and
-36.4 dBc. A denser follower is more linear but pulls node x towards the
sink's saturation limit. At the first-cut width (16 fingers) section 1 alone
misses its -47 dBc share by 11 dB at the slow corner, so the HD3 row at the
slow corner is expected to stay out of reach with this follower. A follower
at lower gm/I needs a cascoded sink of low saturation voltage under it.

Bandwidth exponent
~~~~~~~~~~~~~~~~~~

Not run yet. The sweep of iref from 30 to 70 uA needs the bias block, which
is not built. K0 = 25 was taken from the plan's value of a = 0.51.

Folded sections at typical
~~~~~~~~~~~~~~~~~~~~~~~~~~

Decks ``benches/design/sect1_ac.sp``, ``sect2_ac.sp``, ``sect1_loop.sp`` and
``sect2_loop.sp`` (tt, 1.8 V, 27 C, ideal bias stand-in of 25 uA a unit).

======== ========= ====== ===== ===== ============== =========
section  f0 (MHz)  Q      m     n     ring margin    I (mA)
======== ========= ====== ===== ===== ============== =========
1        100.55    0.675  0.84  0.50  21.7 dB        1.19
2        194.63    1.808  2.17  1.45  6.4 dB         1.49
======== ========= ====== ===== ===== ============== =========

The ring margins were read with ``benches/include/ring_margin.inc`` on the loop
gain of these decks. Section 2's IBP source keeps only 0.145 V of Vds above
Vdsat at typical.

Design failures
---------------

Section 3 Q far below 6.51
~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck ``benches/design/sect3_ac.sp`` (tt). The first cut reads f0 224 MHz and
Q 2.97 against 256.5 MHz and 6.51. Cause: the conductance at the output o
(gds of M2 and of the sink M7) adds to gm1 in the damping term, which Eq. 7
leaves out, and M1 at 0.17 V of Vds is not saturated, so gm2/gd is 48 instead
of 500. Planned fix: widen M2 so that d rises to about 0.85 V, which saturates
M1, lengthen M1, and retune C1 and C2 for the damping of gm1 + go. Not yet
rerun.

Stale ring margin
~~~~~~~~~~~~~~~~~

A ring-margin include that finds no 180 degree crossing left the figure of an
earlier loop in place, so the loop bench would have reported section 1's
margin for section 2. Fix: the include now forgets the earlier figure first,
and the test case of a loop that never turns starts from a stale figure.

Section 3 fit with its zero at Q f0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the output conductance, section 3's zero sits near w0 Q (1 + go/gm1),
not at Q f0, so the one-frequency fit of ``section_fit.inc`` reads Q low (by
about 13 % at 0.8 f0 for go/gm1 = 0.36, an estimate not yet checked by a run).
A fit that does not assume the zero is still to be written before the q3 row
can be trusted.

Whole filter, first trim at typical
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Run ``signoff sim signoff/pomelo.toml trim --corner tt`` with the first cuts
of all four cells. The search ends on code 31 with a warning and reads
257.0 MHz at tt, 1.8 V and 27 C, inside the function_typical row. The gain at
10 MHz is -8.0 dB and the response from 1 to 200 MHz spans 3.1 dB. With the
code held, the bandwidth runs from 152.8 MHz (-40 C, 1.89 V) to 327.5 MHz
(85 C, 1.89 V). Cause: section 3 runs at Q 2.97 and 224 MHz, so the other
sections are pushed to the top of the DAC range to reach 264 MHz. The fix is
section 3's retune above. The bias block's first cut (block decks
``benches/design/bias_dc.sp`` and ``bias_wake.sp``) gives 25.0 uA a unit on
both lines at code 14, 16.1 uA at code 0 and 35.7 uA at code 31, and
draws 0.375 mA against its 0.3 mA budget. Its pcas line settles in 150 ns,
above the 90 ns allocation.

Loop and HD3 at typical
~~~~~~~~~~~~~~~~~~~~~~~

Runs ``signoff sim signoff/pomelo.toml loop --corner tt`` and
``signoff sim signoff/pomelo.toml hd3 --corner tt``, both at the railed code
31.

============================== ==================
figure                         value
============================== ==================
section 3 Q in the filter      1.52 at 187 MHz
section 3 inner phase margin   33.2 degrees at 227 MHz
ring margin, section 1         19.9 dB
ring margin, section 2         1.69 dB
HD3, 400 mVpp at 80 MHz        -30.1 dBc
section 1 sink, smallest Vds   0.211 V
section 3 M1, smallest Vds     0.089 V
section 3 M7, smallest Vds     0.334 V
============================== ==================

Section 3 falls further inside the filter than on its block deck because the
code 31 current raises the conductance at o. Section 2's ring margin falls
from 6.4 dB on its block deck to 1.69 dB at code 31, below the 3 dB row. The
third harmonic is dominated by section 3's M1, which leaves saturation at
the signal peak.

Loop figures lost between plots
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the loop bench printed no figure. Cause: each ac run opens a
new plot, and vectors made with ``let`` in an earlier plot are hidden from
the next one. Fix: the loop bench carries each figure in a variable.

Phase margin read past a full turn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first whole sign-off run (``signoff run`` on a clean clone at commit
ff986c0) the loop bench printed a section 3 phase margin of 353.5 degrees at
ff. The loop phase at the crossing was -186.5 degrees. The phase-margin
include wrapped that phase at the crossing into -180 to 180 degrees, which
turned a margin near -6.5 degrees into a pass. Fix: the include now unwraps
against the first point of the sweep, so the continuous phase keeps its sign.
The test case of a three-pole loop with a known margin of -16.05 degrees now
guards it.

First sign-off run
~~~~~~~~~~~~~~~~~~

The same run, at ss (1.71 V, -40 C), tt and ff (1.89 V, 85 C). The
bandwidth row is taken at each process corner over -40 and 85 C and 1.71 and
1.89 V with the code held.

============================ ========== ========== ==========
figure                       ss         tt         ff
============================ ========== ========== ==========
trim code                    31         31         12
bandwidth, held code (MHz)   181.7-298.9 152.8-327.5 96.7-271.3
528 MHz tone rejection       45.7 dB    54.5 dB    27.8 dB
attenuation at 528 MHz       47.1 dB    53.4 dB    52.9 dB
ripple, 1 to 200 MHz         24.8 dB    3.1 dB     3.1 dB
HD3 at 80 MHz                -41.5 dBc  -30.1 dBc  -6.8 dBc
wake                         498.0 ns   86.0 ns    498.5 ns
section 3 Q                  -2.53      1.52       38.9
section 2 ring margin        -0.60 dB   1.69 dB    7.90 dB
supply current               not run    5.65 mA    not run
power-down current           not run    not run    1.43 uA
noise, 1 to 264 MHz          not run    699.8 uV   not run
============================ ========== ========== ==========

Section 2 passes its oscillation bound at ss and section 3's inner loop has a
negative margin at ff, so the figures at those corners come from a filter
with an unstable section. The typical noise figure meets its stretch limit
only at the railed code.
