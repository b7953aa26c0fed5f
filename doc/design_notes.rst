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

================================= ======= ====== ======
device                            -40 C   27 C   85 C
================================= ======= ====== ======
section 1 follower, 160/0.15      0.884   1.000  1.066
section 2 follower, 10/0.15       1.049   1.000  0.985
section 1 feedback pfet, 400/0.18 0.989   1.000  1.010
section 1 m = gm_p/gm_n           0.904   0.809  0.765
================================= ======= ====== ======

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

============================ =========== =========== ===========
figure                       ss          tt          ff
============================ =========== =========== ===========
trim code                    31          31          12
bandwidth, held code (MHz)   181.7-298.9 152.8-327.5 96.7-271.3
528 MHz tone rejection       45.7 dB     54.5 dB     27.8 dB
attenuation at 528 MHz       47.1 dB     53.4 dB     52.9 dB
ripple, 1 to 200 MHz         24.8 dB     3.1 dB      3.1 dB
HD3 at 80 MHz                -41.5 dBc   -30.1 dBc   -6.8 dBc
wake                         498.0 ns    86.0 ns     498.5 ns
section 3 Q                  -2.53       1.52        38.9
section 2 ring margin        -0.60 dB    1.69 dB     7.90 dB
supply current               not run     5.65 mA     not run
power-down current           not run     not run     1.43 uA
noise, 1 to 264 MHz          not run     699.8 uV    not run
============================ =========== =========== ===========

Section 2 passes its oscillation bound at ss and section 3's inner loop has a
negative margin at ff, so the figures at those corners come from a filter
with an unstable section. The typical noise figure meets its stretch limit
only at the railed code.

Second cut
----------

The second cut rebuilt every block from the first cut's failures. The block
figures below come from the block decks under ``benches/design`` with the
bias stand-in (an ideal unit current into a cascoded unit diode), at tt
(1.8 V, 27 C), ss (1.71 V, -40 C) and ff (1.89 V, 85 C). At ss and ff the unit
current was first set so that the section's f0 lands on target at that
process, 27 C and 1.8 V, which stands in for the trim. The combined SKY130
library keeps the MIM at its nominal value at tt, ss and ff, so the
capacitor corners were read separately where noted.

Section 3 in the mirror form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Section 3 now uses the mirror form of the high-Q cell. M2 is an nfet from o to
vss with its gate on d, and the output is fed by a cascoded pfet source. In
the pfet form, low supply, high Vsg2 and a high input all fall together at
ss (M1 read -0.09 V of Vds - Vdsat at ss with a 1.35 V input). In the mirror
form M1's Vds is Vgs2 + Vgs1 - vin, and an nfet M2 at 48/0.5 um reaches an fT
near 7 GHz, so its gate is about a third of C1.

Decks ``sect3_ac.sp``, ``sect3_loop.sp``, ``sect3_hd3.sp`` and
``sect3_supply.sp``, with the input at 1.25 V and the cell's first
capacitors (C1 9.44 um and C2 45.37 um square, before the whole-filter
placement below):

=============================================== =========== =========== ===========
figure                                          tt          ss          ff
=============================================== =========== =========== ===========
unit current after trim (uA)                    25.0        25.70       24.36
Q at 27 C, 1.8 V                                6.469       6.412       6.488
Q range over 1.71 to 1.89 V and -40 to 85 C     5.96-7.10   5.89-7.04   5.98-7.14
inner-loop phase margin (degrees)               7.73-9.28   7.80-9.40   7.69-9.25
HD3 at 1.71 V, -40 C (dBc)                      -41.4       -42.8       -40.5
HD3 at 1.8 V, 27 C (dBc)                        -55.1       -55.7       -57.1
M1 Vds - Vdsat at 1.71 V, -40 C, rest/peak (V)  0.286/0.164 0.326/0.205 0.246/0.124
supply current at 1.8 V, 27 C (mA)              1.880       1.891       1.868
power-down current at 1.89 V, 85 C (uA)         0.007       0.0007      0.037
=============================================== =========== =========== ===========

f0 reads 188.0, 256.4 and 330.4 MHz at 15, 25 and 40 uA a unit at tt, so its
bandwidth exponent is 0.575. With a PTAT unit current f0 reads 256.6, 256.4
and 251.9 MHz at -40, 27 and 85 C.

Q holds within 5.86 to 7.16 at every process, supply and temperature only with
the input near 1.25 V. The window is 1.10 to 1.45 V at ss and -40 C but only
1.15 to 1.25 V at ff and 85 C. The low end is lost as o falls and M2's
drain conductance rises, the high end as M1 runs out of drain-source voltage,
both when hot.

Folded sections
~~~~~~~~~~~~~~~

These figures are of the first revision of both cells; section 2 was then
rebuilt (see below). Decks ``sect1_ac.sp``, ``sect2_ac.sp``, ``sect1_loop.sp``, ``sect2_loop.sp``,
``sect1_hd3.sp``, ``sect2_hd3.sp`` and the power-down decks, with the chosen
temperature slopes (k of 1.0 for nbias1, 0.9 for pbias1, 1.1 for nbias and
1.0 for pbias):

=============================================== ============ ============ ============
figure                                          tt           ss           ff
=============================================== ============ ============ ============
section 1 f0 (MHz) and Q                        100.5/0.680  98.6/0.697   99.1/0.653
section 2 f0 (MHz) and Q                        194.8/1.811  192.1/2.553  190.9/1.290
ring margin, sections 1 and 2 (dB)              19.7/5.02    19.2/3.54    21.0/7.26
section 1 HD3 share at the filter output (dBc)  -45.6        -43.1        -45.4
section 2 HD3 share at the filter output (dBc)  -53.3        -45.1        -55.4
supply current, sections 1 and 2 (mA)           1.185/1.493  0.880/1.255  1.398/1.565
section 2 output common mode (V)                1.111        1.309        0.920
section 1 sink Vds - Vdsat at rest (V)          0.035        0.015        0.068
section 2 IBP cascode Vds - Vdsat at rest (V)   0.286        0.035        0.547
power-down current, sections 1 and 2 (uA)       --           --           0.011/0.0003
=============================================== ============ ============ ============

Section 1's follower header is now a stacked pair, since its follower stays on
in power-down with its gate at the 0.9 V input, and nearly all of its 0.011 uA
flows there. From 1.71 to 1.89 V at tt, section 1's f0 moves by -0.20 and
+0.14 % and section 2's by -0.38 and +0.35 %, and both Q move by less than
0.6 %. The bandwidth exponents against the unit current (15 to 40 uA at tt)
are 0.69 for section 1 and 0.66 for section 2.

Design failures of the second cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Section 3's M1 at a 2 um channel
  The first cut's long M1 was meant to keep gd at d low. In a scratch deck at tt
  Q read about 18 where 5.9 was expected, because M1's own transit lags inside
  the inner loop, so the length does add a loop pole. Fix: M1 at 0.35 um.

Section 3's M2 at 0.15 um
  gds2 read 432 uS and the conductance at o was 0.36 of gm1 at tt, which damps
  Q. Fix: M2 at 0.5 um.

Section 3's Q over temperature
  Q first ran 6.0 to 7.17 at tt and 7.26 at ff and -40 C. Fix: M1 at 0.35 um
  and the output source from 32 to 40 units, giving 5.89 to 7.14 at every
  corner.

Section 3's cascode middle node in power-down
  In ``sect3_supply.sp`` the node between M4 and its cascode charged 0.15 V
  above vdd through the pbias coupling. Fix: a clamp on that node.

Section 2 with a low m
  The first trial had m near 1.2, so C2 grew to 7.5 pF and M2's signal current
  reached IBP, cutting M2 off (-19.5 dBc at tt). Fix: m near 2.5, with a dense
  M1 and a wide M2.

Section 2's cascoded IBP against a plain reference diode
  In ``sect2_ac.sp`` the plain pbias diode at 1.14 V of Vds left the cascoded
  IBP 18 % low. Fix: the reference units are cascoded like their copies.

Section 2's Q across process
  After the trim Q2 reads 2.35 at ss and 1.29 at ff at 27 C and 1.8 V. Cause:
  M2's output conductance (gm2/gds2 near 7.8 at 0.15 um) is comparable with the
  net damping and moves with process. A longer M2 lifts Vsg2 and section 2's
  output past what section 3 takes. Open.

HD3 attempts in the folded sections
  Each row is a change and its share at the filter output (dBc, 400 mVpp at
  80 MHz), from ``sect1_hd3.sp`` and ``sect2_hd3.sp``.

  ==================================================== ======= ======= =======
  change                                               tt      ss      ff
  ==================================================== ======= ======= =======
  section 1, 24 sink and 15 source units, k of 1       -45.1   -42.3   -45.3
  section 1, 23 and 14 units (kept, for 1.2 mA)        -45.6   -43.1   -45.4
  section 1, header pair of 20 um                      -46.2   -40.8
  section 1, header pair of 40 um                      -46.4   -40.3
  section 2 as kept                                    -53.3   -45.1   -55.4
  ==================================================== ======= ======= =======

  The unit sink (4/0.5 um) needs about 0.15 V of Vdsat, so with x swinging by
  0.1 V section 1's M1 must sit at a Vgs of 0.65 V or less from the 0.9 V
  input, a gm/I of 13 to 16 against the 4.7 the linearity plan asks. Section
  1's figure also sits near a cancellation, where a few per cent of header or
  capacitor moves it by 3 to 10 dB.

Bias block
~~~~~~~~~~

The bias block is hand-written SPICE. Its 690 unit instances were first laid
out from a table of unit counts by a one-off script that is not kept, and the
netlist has been edited by hand since. The reference current feeds a 20-unit
nfet diode. A CTAT current comes from a loop that holds the gate of a long
triode device at its own level (about 1.22 V), so no gate sits on vdd. Each
line mixes PTAT and CTAT shares ahead of its own DAC bank, and every bank is
driven by the same code, so the mix does not move with the code.

Deck ``bias_dc.sp`` at tt, after the lead's changes below, gives the current
that one section unit copies (uA):

======== ======= ======= ======= ======= ======= ========================
line     code 0  code 3  code 16 code 28 code 31 k from -40 to 85 C
======== ======= ======= ======= ======= ======= ========================
nbias    13.28   15.48   25.03   33.83   36.02   1.09
pbias    13.56   15.76   25.07   33.25   35.22   1.06
nbias1   14.56   16.54   25.12   33.03   35.01   1.01
pbias1   14.63   16.59   24.99   32.61   34.48   0.91
======== ======= ======= ======= ======= ======= ========================

The block draws 265 uA at tt. The block decks ``bias_wake.sp`` and
``bias_core_loop.sp`` give, at code 16:

================================== ========= ========= =========
figure                             tt        ss        ff
================================== ========= ========= =========
slowest line to 2 % after release  54.8 ns   86.2 ns   74.1 ns
power-down current                 0.78 nA   0.63 nA   16.8 nA
CTAT core phase margin             51.1 deg  64.9 deg  52.2 deg
CTAT core start-up to 1 %          27.4 ns   45.0 ns   22.7 ns
================================== ========= ========= =========

These wake and core figures were read before the changes below, which touch
only the mixes and the section 1 banks.

The section units measured a bandwidth exponent near 0.69 for section 1,
0.66 for section 2 and 0.575 for section 3, so section 1's follower does not
sit in the weak inversion the plan assumed. Its banks were therefore cut from
35 to 22 fixed units, close to the 18 of the shared banks, and its mix diodes
scaled to keep 25 uA a unit at code 16. The mixes were set to the slopes the
sections asked for (k of 1.07 for the shared lines, 1.0 and 0.95 for section
1's pair), and one mix diode of each shared line was resized so that nbias and
pbias agree within 0.2 % at code 16.

Open in the bias block: the line currents move by up to 1.2 % from 1.71 to
1.89 V against 0.5 %; pcas leaves a section p unit 0.43 V of Vds rather than
0.2 to 0.25 V; the nbias to pbias ratio moves by about 2 % between codes 0
and 28, because their banks differ in type; and no line carries 0.15 mA
of standing current (the wake is met by clamping the mix nodes fully on in
power-down, so they drive a burst into the lines at release).

Design failures of the bias block
  Each was met in ``bias_dc.sp``, ``bias_wake.sp`` or ``bias_core_loop.sp``.

  - PTAT shares read twice their value, from narrow copies against a wide
    diode. Fix: every copy has its diode's geometry.
  - Line currents moved 2.7 to 4.3 % with supply, from mirror drains that
    followed vdd. Fix: the share sums and banks are cascoded.
  - Source-side code switches dropped 13 mV and degenerated the units. Fix:
    the switches sit on the drain side.
  - A 20 mV difference between rails gave a 34 % share error. Fix: every
    pfet copy sits on its own diode's rail.
  - The lines took 170 to 250 ns to wake at tt. Fix: full-on clamps on the
    rail and mix nodes, ncas held at vdd and pcas at vss in power-down.
  - Clamps fighting conducting devices drew 157 to 617 uA in power-down at tt.
    Fix: the pcas clamp removed, stacked cut pairs on the clamped banks, own
    rails for the levels held at vdd.
  - The mix transmission gates leaked 121 nA each at ff and 85 C. Fix: 2/0.5 um
    gates, 16.8 nA in all.
  - ncas took 115 ns to wake at ss. Fix: a switch in the diode's source and
    twice the ncas current.

Section 2 with a longer M2
~~~~~~~~~~~~~~~~~~~~~~~~~~

Section 2 at 0.15 um drew about 87 % of its damping from M2's gds (gm/gds
near 8), which moves with process, so Q2 read 2.35 at ss and 1.29 at ff after
the trim. M1 is now 20/0.2 um and M2 320/0.2 um (gm/gds near 36), so gds2 is
5 to 8 % of gm1 and m and the capacitor ratio set Q2. Deck ``sect2_ac.sp``
with the bias stand-in at k of 1:

============================================= =========== =========== ===========
figure                                        ss          tt          ff
============================================= =========== =========== ===========
Q2 after trim at 27 C, 1.8 V                  1.820       1.803       1.773
Q2 at -40 / 85 C, 1.8 V                       1.871/1.786 1.814/1.770 1.768/1.737
Q2 at the corner's own supply and temperature 2.027       --          1.738
ring margin at the corner (dB)                5.10        5.89        6.05
output common mode at -40 / 85 C (V)          1.432/1.181 1.399/1.139 1.337/1.083
HD3 share at the filter output (dBc)          -35.8       -43.4       -52.5
supply current (mA)                           1.554       1.509       1.468
============================================= =========== =========== ===========

Attempts on the way, each with Q2 at ss, tt and ff after trim: M2 at
0.18 um stayed gds-bound (-9.7 % at ff); a wide M1 with a long M2 put the
IBP cascode in triode even at tt; a narrow, long M1 brought back the drift of
m at ff. An alternative with M1 at 16/0.2 um and M2 at 480/0.3 um reads
1.831, 1.809 and 1.804 and -48.9 dBc at tt, but its cascode is in triode at
tt and -40 C.

Open: at ss, 1.71 V and -40 C the IBP cascode leaves saturation (-0.085 V of
Vds - Vdsat), so Q2 rises by 11 % and f2 falls to 182.6 MHz. The stack does
not fit in 1.71 V with the output at 1.43 V.

Section 3 with a folded drain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To widen section 3's input window, M1's drain was folded through a pfet on
pcas into d, with a cascoded n sink taking the folded current. The window in
which Q holds over all nine conditions grew to 1.10 to 1.50 V at tt and ff,
but with the code held f0 moved by -10.4 and +5.5 % over temperature, HD3 at
1.71 V and -40 C fell to -26.6 dBc, and in the whole filter at ff the
response of section 3 no longer fitted a biquad. The mirror form without the
fold is kept. Other attempts in the same deck: M2 cascoded on ncas (Q ran
9.55 to 5.06 over temperature, M2 in triode); a long M1 (no longer a
biquad); a level shift from d to M2's gate (d at 1.6 V, its source in triode).

Whole filter, second cut
~~~~~~~~~~~~~~~~~~~~~~~~

Runs ``signoff sim signoff/pomelo.toml loop`` at tt, ss and ff on the cells of
commit 2ab17fc fit each section inside the trimmed filter over a band:

======== ===== =========== =========== =========== ========= =========
corner   code  f1 / Q1     f2 / Q2     f3 / Q3     ring 2    margin 3
======== ===== =========== =========== =========== ========= =========
tt       20    99.2/0.685  189.0/2.00  261.6/6.47  5.02 dB   8.6 deg
ss       29    94.2/0.707  169.0/1.78  265.9/6.59  5.20 dB   8.6 deg
ff       12    105.0/0.653 191.5/1.74  247.4/5.20  6.03 dB   10.7 deg
======== ===== =========== =========== =========== ========= =========

The first integration read f3 28 % and f2 17 % above their targets against
f1's 12 % at code 29 (tt), so the search pushed every section up to reach
264 MHz. Cause: the sections were tuned on ideal bias stand-ins and
section 3 runs faster on the real lines. Fix: section 3's MIM was raised by
about 20 % on C1 and 14 % on C2 (C1 also holds M2's gate), to slow f3 by about
13 %, and section 2's by 4 %, which brought the tt code from 29 to 20 and
the ripple from 1.15 to 0.97 dB.

The pcas line first left a section p unit 0.43 V of Vds instead of the 0.21 V
the sections were tuned with, so section 2's IBP cascode was in triode and
Q2 read 2.43 in the filter at tt. Fix: the pcas diode widened from 1.2 to
4.5 um (deck ``bias_dc.sp``, tt).

Section 2 still reads Q2 of 2.00 at tt in the filter against 1.811 on its
block deck, and falls slow at ss, 1.71 V, -40 C, where its IBP cascode leaves
saturation. Section 3's Q falls to 5.20 at ff because section 2 delivers
about 1.08 V there. Both are the next step.

Third cut
---------

The third cut closes the level plan at ss, 1.71 V, -40 C and at ff, 1.89 V,
85 C, draws section 3 and runs every locked row with section 3 extracted.
Unless a line names another run, the whole-filter figures here come from
``signoff sim signoff/pomelo.toml BENCH --corner C`` on the cells of commit
fcd02aa, and the sign-off figures are in the README.

Level plan at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

DC levels on the hd3 bench before the change (second cut) and after, in V:

==================== ============= ============= =============
node                 ss            tt            ff
==================== ============= ============= =============
sect2 y, second cut  1.491         1.296         1.072
sect3 o, second cut  0.716         0.574         0.402
sect2 y, third cut   1.477         1.267         1.044
sect3 o, third cut   0.754         0.604         0.437
sect3 d, third cut   0.978         0.967         0.943
==================== ============= ============= =============

The chain rises by Vsg(M2) - Vgs(M1) in each folded section. Single-device
reads at ss, -40 C against ff, 85 C give a pfet Vsg spread of 0.33 to 0.42 V
at 0.15 um and 0.25 to 0.33 V at 0.2 um, and an nfet Vgs spread of 0.10 to
0.17 V, so section 2's output spreads by about 0.4 V over the corners
whatever the sizes. Every pfet with a low enough Vsg at ss has that spread, so
closing 1.30 V at ss would leave section 2's output near 0.81 to 0.95 V at
ff. The cut therefore makes each stage tolerate the spread rather than
narrow it:

- Section 2's IBP source has no cascode. With pcas fixed by the bias block, a
  cascoded stack needs about 0.35 V plus the swing above y whatever the
  cascode's width. The plain source needs its Vdsat and the swing, and keeps
  0.164 V at the ss signal peak. IBP now moves by about 10 % per volt of
  vdd - y, which the retune absorbs. The header and the source still give
  two off devices in power-down (0.0008 uA in that branch at ff).
- Section 2 has 29 sink and 18 source units (27 and 20 before). M1 carries
  IBN - IBP, so a drift of the n line against the p line is multiplied by
  IBN/I1. The bias block's n and p unit copies move by -2.9 % and +2.5 % from
  ss to ff (27 C, code 16), so f1 and f2 moved 4 to 8 % while f3 moved 2 %.
  The new counts take IBN/I1 from 3.9 to 2.6 and the ss ripple from 2.14 to
  1.39 dB.
- Section 3's M1 is 40/0.35 um (16/0.35 before), which raises o by about
  0.05 V and gm1 against M2's gds. M2 is 24/0.25 um (48/0.5 before), whose
  smaller Vdsat leaves o room at ff and whose larger Vgs lifts d at ss.
- Every capacitor was retuned inside the whole filter at tt, code 16, for
  f1 100.5 MHz, Q1 0.68, f2 194.8 MHz, Q2 1.81 and f3 256.5 MHz.

Trials on the way, each retuned, with ripple and Q3 at ss, tt and ff:

=========================================== ================ ================
change                                      ripple (dB)      Q3
=========================================== ================ ================
no IBP cascode, section 3 M1 32/0.35        2.85/0.68/1.09   5.95/6.51/6.05
and section 2 M1 10/0.2, section 3 M1 64    2.60/1.04/1.40   6.05/6.50/6.14
no cascode, section 3 M2 24/0.25            2.14/0.66/0.56   6.36/6.52/6.14
and section 2 sink 29 units                 1.75/0.61/0.51   6.45/6.51/6.01
and section 2 IBP 18 units                  1.26/0.54/0.42   6.55/6.51/5.84
and section 3 M1 40/0.35 (kept)             1.39/0.63/0.43   6.48/6.51/5.98
=========================================== ================ ================

A denser section 2 M1 (10/0.2) took section 2's response so far from a
biquad (fit error 25 to 43 %) that it was dropped.

HD3 attempts
~~~~~~~~~~~~

The level plan costs HD3 at tt and ff. Most of it is section 2's own third
harmonic, -49 dBc at its output at tt against -59.6 dBc at section 1's
output. Section 2's M2 runs near weak inversion with a signal current near
30 % of IBP, and a denser M2 raises y into the IBP source's limit at ss. At
ss the shares of sections 1 and 2 partly cancel, which is why ss passes.
Whole-filter hd3 bench, 400 mVpp at 80 MHz, in dBc:

======================================================= ====== ====== ======
attempt                                                 ss     tt     ff
======================================================= ====== ====== ======
second cut (section 2 with its cascode, 27 and 20)      -47.2  -40.2  -39.1
third cut as kept, section 3 schematic                  -48.4  -35.1  -36.9
third cut as kept, section 3 extracted                  -57.5  -34.6  -37.1
1: retuned so that tt trims at code 19 (9 % more        -44.8  -36.5  -37.8
current); ss then needs code 28 and its ripple is
1.61 dB
2: section 2 M1 14/0.2 (denser); Q3 at ff falls to      -42.6  -36.4  -39.0
5.77
======================================================= ====== ====== ======

Three more attempts on section 2, each retuned inside the whole filter to
f2 190.6 MHz and Q2 1.80 at tt, code 16, with section 3 extracted (whole-filter
hd3 bench on a configuration copy that points at the trial cells):

======================================================= ====== ====== ======
attempt                                                 ss     tt     ff
======================================================= ====== ====== ======
3: 20 IBP and 32 sink units, same devices; section 2    -52.3  -35.2
draws about 1.64 mA, over its 1.5 mA budget
4: M1 26/0.2 with 14 units of its own current           ..     -32.0
5: M1 14/0.2 and M2 220/0.2 (m from 1.50 to 2.11)       -46.3  -36.2  -39.6
======================================================= ====== ====== ======

Attempt 3 shows that current alone barely moves M2's gm/I (13.8 to 13.6 for
11 % more current). Attempt 4 lowered m, so the retune raised C2 by 27 % and
M2's signal current with it. Attempt 5 raises m and lowers M2's gm/I to 12.9,
which cuts C2 by 9.5 %, and keeps section 3's Q at ff (6.06) because M2's
higher Vsg cancels the narrower M1's drop in level. It was read on trim,
ripple and q3 at the three corners and on the loop bench at tt (ring margin
5.66 dB), but not on the mismatch run, wake or supply, so it is not in the
cells. Closing tt needs about 3.8 dB more: M2's gm/I near 10, which lifts
section 2's output into the IBP source's limit at ss, or m well above 2.1,
which moves section 2 toward its oscillation bound.

The second cut met the row at tt only because the triode IBP cascode at ss
was not yet mended. No attempt holds HD3 and the level plan together, so the
row stays pending with the kept design's figure.
Analysis: a section's HD3 falls with its devices' gm/I times their signal
swing, and the level plan at ss caps the Vsg of section 2's M2 and so its
density. What is left is current (attempt 1, about 1.4 dB for 9 %, bought
with the ss trim range) or a section 2 whose output does not carry M2's
Vsg (a different topology).

Bias block supply sensitivity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Decks ``bias_dc.sp``, ``bias_wake.sp`` and ``bias_core_loop.sp``, code 16,
at tt, ss and ff and -40, 27 and 85 C. The line currents moved by up to
1.05 % from 1.71 to 1.89 V (pbias1, ss, -40 C). Reading each branch against
supply gave four paths:

- The CTAT replica's drain sat 2 mV above its source at -40 C, so the copy
  ran in triode and the CTAT current moved 5.6 % at tt. Fix: the CTAT diode
  units close through an nfet follower (``pomelo_bias_mirror``) with a
  0.5 pF MIM bypass, which holds the copy at the drive level.
- The PTAT feed units sit at about 0.13 V of Vds, where 1 mV costs 0.23 %.
  Fix: the p shares get a rail of their own with a second cascode, whose gate
  comes from its own diode level because ncas dips to 0.80 V during wake.
- The ncas sources were uncascoded. Fix: a pfet cascode on pcas.
- The pbias bank cascode is short of headroom at 1.71 V, which is what still
  moves pbias at code 31.

Result: 0.466 % at worst at code 16 (pbias, ss, 85 C), against 0.5 %. The
line currents at codes 0, 16 and 31 stay within 0.13 % of the second cut,
the temperature slopes within 0.27 %, the core loop margin is 50.6, 52.0 and
52.0 degrees and the new mirror loop's 55.9, 59.1 and 59.9 degrees (tt, ss,
ff), and the block draws 273.7 uA at tt. At code 31, pbias still moves by
1.44 % at ss, 85 C, and some lines wake later than before (pbias 82 ns
against 71 ns at ss), all within 90 ns.

Design failures met on the way: the mirror loop had 1 to 6 degrees of margin
without its bypass; the follower's drain on the core rail moved every line by
0.2 %; the new rail at full current moved ncas by +12 mV and pcas by -16 mV
(the current is now split between the two rails); the second cascode gated
on ncas starved during wake; its level taken from the ncas rail drew 5 uA
in power-down; a single short follower switch leaked 64 nA.

Section 3 drawn
~~~~~~~~~~~~~~~

``layout/pomelo_sect3.py`` draws the cell with klayout.db from a table of
device sizes and capacitor units at its top. The output and drain sources
and M2 sit in A B B A rows, each half's M1 in its own p-well over deep n-well
with a p-tap ring on o, and C1 and C2 in one array of matched MIM units with
dummies in the first and last columns. ``signoff run
signoff/pomelo_sect3.toml`` passes DRC in the kit's KLayout deck and in
Magic, LVS with netgen, and the extraction.

Extracted wire per half (tt): about 48 fF on d with its gate line, 352 fF
on o (177 fF to vss, 73 fF to the output cascode's source). The isolated
p-well adds only its area overlap, about 13 fF. C1 and C2 were therefore
resized in units of 5.4 um, four for C1 and 87 for C2, so that f3 sits where
the schematic put it. Q3 is tuned near 6.7 at tt rather than 6.51: section 3
alone, trimmed on its own f0, loses about 12 % of Q from tt to ff (o sits low
at ff, so M2's gds takes a larger share), and the higher centre keeps ff
inside the row.

Section 3 alone (``benches/sect3.sp``, extracted, trimmed on its own f0 at
27 C and 1.8 V and held at the corner, input at section 2's output common
mode):

======== ===== ========= ====== ==========
corner   code  f3 (MHz)  Q3     margin
======== ===== ========= ====== ==========
tt       16    254.8     6.73   7.9 deg
ss       25    252.0     6.76   7.9 deg
ff       10    255.9     5.94   9.0 deg
======== ===== ========= ====== ==========

Design failures met in the drawing:

- Magic's latch-up rule failed in 167 places, p diffusion more than 15 um from
  an n-tap. Fix: tap straps across the p region between rows.
- Gate contacts sat 0.22 um from p diffusion against 0.235 um in 852 places.
  Fix: contacts lifted to 0.27 um.
- The first drawing loaded d with 55 fF (28.7 fF between the halves), which
  moved f3 by -6.1 % and Q by -3.8 %. Fix: C1 placed next to the trunks,
  shorter and reordered d lines, now about 48 fF with 1.9 fF between halves.
- A reshaped array shorted vss to C1. Fix: the plate tie moved to a free gap.
- A flat extracted netlist has no half instance, so no bench could open the
  inner loop. Fix: d and M2's gate are separate ports of pomelo_sect3
  (dp, dn, gatep, gaten), joined in pomelo_lpf, and the loop bench breaks
  one pair.
- The first row on section 3 alone held the code at 16 and read Q 7.40 at ss,
  -40 C, where the filter trims section 3 to code 23 to 30. Fix: the bench
  searches the code on section 3's own f0, as the product is trimmed.

Whole filter with section 3 extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Loop bench, each section fitted inside the trimmed filter (f0 in MHz):

======== ===== ============ ============ ============ ========= =========
corner   code  f1 / Q1      f2 / Q2      f3 / Q3      ring 2    margin 3
======== ===== ============ ============ ============ ========= =========
tt       16    100.8/0.680  190.6/1.80   254.8/6.73   5.86 dB   7.9 deg
ss       25    97.9/0.701   188.3/1.87   252.0/6.78   5.46 dB   8.0 deg
ff       9     107.5/0.650  192.9/1.58   251.0/6.05   6.89 dB   8.8 deg
======== ===== ============ ============ ============ ========= =========

The bias core loop, read on the loop bench's own copy of the bias block,
has 51.8, 54.6 and 52.3 degrees of margin at tt, ss and ff.

The loop bench first aborted on section 2's fit (error near 10 %, above the
5 % at which the fit refuses). Cause: section 3's input current peaks near
f3, because M1's drain swings about Q3 times its gate there, and the misfit
grows with Q3 (1.4 % at Q3 4.2, 12.4 % at 6.51). Fix: section 2 is fitted
from 1 to 210 MHz.

Design decks without the kit's start-up file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A design deck run with plain ngspice read levels and codes unlike the
sign-off (ss code 23 against 31 for the same cells). Cause: the kit's
start-up file sets ``ngbehavior=hsa``, which the sign-off writes and a bare
run did not have, and it changes how the models take nf against w. Fix:
``benches/design/.spiceinit`` sets it for every design deck. Which block-deck
figures of the earlier cuts were taken without it was not traced, so treat
them as rankings; the whole-filter figures all come from the sign-off and
were not affected.

Tracking over code and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck ``benches/design/tracking.sp`` (tt, 1.8 V, code held, each section fitted
inside the filter; section 3 is the schematic without its drawn wiring, so f3
reads about 3 % above the drawn filter). f0 in MHz and Q:

====== ====== ============ ============ ============
temp   code   f1 / Q1      f2 / Q2      f3 / Q3
====== ====== ============ ============ ============
-40 C  3      75.2/0.682   128.9/1.61   195.4/6.85
-40 C  14     96.9/0.682   179.3/1.71   256.9/6.90
-40 C  28     120.7/0.679  233.9/1.88   322.7/6.63
27 C   3      75.8/0.682   130.5/1.67   202.6/7.00
27 C   14     97.1/0.680   181.4/1.78   261.8/6.63
27 C   28     121.8/0.677  235.8/1.96   324.3/6.16
85 C   3      78.7/0.680   134.6/1.65   201.7/6.50
85 C   14     101.2/0.676  187.3/1.73   256.6/5.84
85 C   28     128.8/0.669  244.2/1.88   313.4/5.21
====== ====== ============ ============ ============

Sections 1 and 3 move alike over the code (x1.607 and x1.601 from code 3 to
28 at 27 C), but section 2 moves x1.807, so f2/f1 runs from 1.72 to 1.94
over the whole range (1.80 to 1.90 over the codes the corners trim to, 9 to
25). Section 2's M1 carries IBN - IBP, whose share grows with the code
faster than a unit does. Over temperature at code 14, f1 moves -0.2 % and
+4.2 % from 27 C, f2 -1.2 % and +3.2 %, f3 -1.9 % and -2.0 %, so section 1
runs 6 % ahead of section 3 at 85 C. Q3 falls with temperature and with the
code (6.90 to 5.84 at code 14, down to 5.21 at code 28 and 85 C), because
o sits lower and M2's gds takes a larger share. Both drifts stay open: the
ripple and bandwidth rows hold at the corners, but the relative f0 is not
within the 1 % the ripple budget allows.

Bandwidth exponent
~~~~~~~~~~~~~~~~~~

Deck ``benches/design/bandwidth_exponent.sp`` (tt, 1.8 V, 27 C, code 16, the
bench's 50 uA PTAT reference moved by -20 to +20 uA; section 3 without its
drawn wiring):

============= ====== ====== ====== ====== ======
iref (uA)     30     40     50     60     70
============= ====== ====== ====== ====== ======
bw (MHz)      198.7  237.9  272.5  303.6  332.1
============= ====== ====== ====== ====== ======

The exponent is 0.61 over 30 to 70 uA and 0.60 about 50 uA. A code step
moves the unit current by 1/(K0 + code), 2.9 % at code 16 on the shared
lines, so the bandwidth step is about 1.8 %, within the 2 % budget. The
codes found at the corners (9, 16 and 25) leave 6 codes of room at the
bottom and 3 at the top.

Crossings
~~~~~~~~~

``make crossings`` on the cells of the third cut, section 3 extracted
(configuration ``crossings/pomelo_crossings.toml``; the trim, loop and wake
benches of the whole filter, each after the production search at its
process, 27 C and 1.8 V). Figures are printed only; no row gates them.

============== ===== ======== ============ ============ ============ ======= =======
crossing       code  bw MHz   f1 / Q1      f2 / Q2      f3 / Q3      ring 2  wake
============== ===== ======== ============ ============ ============ ======= =======
slow_cold      25    260.6    97.9/0.701   188.3/1.87   252.0/6.78   5.46    109.5
fast_hot_low   9     258.4    106.2/0.649  193.0/1.54   249.0/5.89   7.12    105.0
slow_low_cap   12    262.4    100.1/0.703  180.6/1.88   258.2/6.72   5.60    115.2
fast_high_cap  20    263.3    104.5/0.650  200.2/1.70   249.4/6.64   6.20    110.0
============== ===== ======== ============ ============ ============ ======= =======

slow_cold is ss, 1.71 V, -40 C with high MIM; fast_hot_low is ff at 1.71 V
and 85 C with low MIM; slow_low_cap is ss at 1.8 V and 27 C with low MIM;
fast_high_cap is ff at 1.8 V and 27 C with high MIM. Every block works at
every crossing and every figure stays within the limits its row holds at the
sign-off corners. Two sit close: Q3 reads 5.89 at fast_hot_low against the
5.86 of the q3 row, because o sits lowest there, and f3/f2 moves from 1.25
(fast_high_cap) to 1.43 (slow_low_cap), because M2's gate, about a fifth of
C1, does not follow the MIM corner. Section 3's inner margin stays at 7.9 to
9.0 degrees and the bias core's at 51.1 to 54.6 degrees. The ac bench, and so the
ripple, was not run at the crossings.

Ripple over the mismatch run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third cut read 0.51 to 2.26 dB of ripple over the 30 samples at tt, 4
above 1.5 dB (``signoff run`` on fcd02aa). A copy of the ac bench that also
fits each section inside the filter (``signoff sim`` with ``--samples 30`` at
tt, the same seeds, on copies of the cells of fcd02aa with each attempt's
bias block; section 3 extracted) shows where the spread comes from:

=================================== ======== ======== ======== ======== ================
run                                 f1 sd    f2 sd    Q2 sd    f3 sd    ripple (dB)
=================================== ======== ======== ======== ======== ================
third cut                           3.99     4.68     0.117    3.26     0.51 to 2.26, 4 over
attempt 1, six-unit line references 2.32     3.85     0.097    2.61     0.51 to 1.84, 1 over
attempt 2, shares and mixes x4      1.61     2.56     0.065    2.02     0.69 to 1.62, 2 over
attempt 3, attempt 2 retrimmed      1.67     2.91     0.056    1.82     0.54 to 1.24, none over
=================================== ======== ======== ======== ======== ================

Standard deviations are in MHz for f0. The fitted biquads give back each
sample's ripple within 0.03 dB, and in the worst samples f1 and f2 move
together against f3 while Q2 moves against f2. Cause: the folded sections'
M1 carries IBN - IBP, so any mismatch between a line pair's n and p paths is
lifted 2.6 times into I1. The pair's paths were small, low-current devices:
line references of one or two section units, and PTAT and CTAT shares and
mix diodes of 1 to 8 um2 in weak inversion.

- Attempt 1 gave every line a reference of six section units and widened
  the DAC bank units, their cascodes and the switched rails by the same
  factor (3 on nbias and pbias, 6 on section 1's pair). A first try that
  widened the bank units alone lost 17 % of the line current, because the
  bank cascode and the rail pair, sized for the old current, left the bank
  devices 0.13 V of Vsd. Section 1's spread fell by 40 %, section 2's Q2
  spread by 17 %.
- Attempt 2 added four copies of every share, mix diode and share cascode,
  and of the PTAT rail that feeds the p shares. The spread fell again, but the
  lines rose by 2.6 % (n) and 5.1 % (p) at code 16, because the core rail
  carries the larger share current, so section 2's nominal Q2 and f2 moved
  and the median ripple rose from 0.71 to 1.05 dB.
- Attempt 3 retrimmed the one odd-width mix device of each line (block deck
  ``benches/design/bias_dc.sp``: the units read 24.88, 24.81, 25.14 and
  24.77 uA at tt, 27 C, code 16, against 24.70, 24.70, 24.91 and 24.67 uA
  before). Every sample of the mismatch run then holds, but the whole
  sign-off on that block (``make signoff`` on the working tree of this
  change, section 3 extracted) missed three rows the third cut meets:

  ============================= ============== ==============
  row                           third cut      attempt 3
  ============================= ============== ==============
  ripple_mismatch, 30 samples   0.51 to 2.26   0.54 to 1.24
  ripple at ss                  0.80 dB        2.08 dB
  q3_section at ff              6.05           5.855
  hd3 at tt                     -34.6 dBc      -33.1 dBc
  wake at ss                    109.5 ns       141.7 ns
  supply current at tt          4.98 mA        5.69 mA
  ============================= ============== ==============

  The retrim holds only at tt. The same block deck at ss reads the p lines
  5.1 % (pbias) and 9.1 % (pbias1) above the third cut's block at code 25,
  27 C, and 6.6 % and 12.1 % at -40 C and 1.71 V, where the n lines move by
  2 % or less, so the n-to-p ratio of each pair now moves with process. The
  likely cause, not isolated by a run, is that the four-fold p shares all
  hang on the core rail, whose switch pair was not scaled with them. The
  wider bank cascodes on pcas and ncas are the likely cause of the slower
  wake, also not isolated.

The third cut's bias block is kept, so the row stays pending at 0.51 to
2.26 dB with 4 of 30 samples above 1.5 dB. The analysis above shows the way
to close it: the line pairs must match to about 1 %, which needs every
device of the n and p paths of a pair at a few tens of um2, with the core
rail and the p-share rail scaled with the shares, and the retrim checked at
ss and ff as well as tt. The attempt 3 netlist is not in the tree.

Real-number model
~~~~~~~~~~~~~~~~~

The model (``model/pomelo_lpf.sv``) takes its parameters from the command
bench ``benches/model/run_model.sh``, which fits each section inside the whole
filter at codes 3, 16 and 28, at the trim condition and at the corner's own,
and reads each section's cubic from an 80 MHz, 400 mVpp transient. Failures
met on the way, with their fixes:

- Section 2's fit at code 3 failed (14.8 % error) over the loop bench's fixed
  210 MHz band, because section 3 then peaks at 190 MHz and its input current
  bends section 2's response inside the band. Every band now scales with
  section 3's measured peak.
- The cubic read 12 % off on a known section, because the harmonic already
  present at a section's input adds ``3/2 |U1|^2 U3`` to the harmonic of u^3. The
  writer now takes the whole third-order harmonic.
- The model refused the first parameter files, because section 1's fitted
  zero changed sign between codes (-888, +111 and +84 GHz). A section now
  gets no zero when the sign changes or a zero lies beyond 100 f0.
- ngspice's notes on stderr were written into the middle of result lines on
  stdout, and the parameter files came out garbled. The two streams now go to
  separate files, and stderr is searched for errors.
- The first parameter deck took 8 minutes a corner. The tone transient now
  runs at 20 ps over 100 ns and the wake transient at 0.2 ns.
- With a real cubic only, the model read -41.1 dBc at 80 MHz and tt where
  the transistors read -34.6 dBc in the same transient, because section 2's
  fitted cubic is 0.34 + 0.80j per V^2 and the quadrature part was dropped.
  The section is now fed with u + a u^3 + b/(3 w_fit) d(u^3)/dt, which holds
  both parts at the fitting tone. The model then reads -35.0, -33.6 and
  -44.5 dBc against -34.6, -35.7 and -44.2 dBc on transistors at tt, ss and
  ff (code 16, the command bench's parameter runs at each corner on the
  cells of fcd02aa, model rerun on their logs). The 2.1 dB at ss comes from the linear fits, which sit
  0.9 dB above section 1's recorded 80 MHz gain there.
- Icarus 13 could not pass a string parameter through a wrapper, crashed on
  string functions called from functions and on string methods of array
  elements, read "\r" as r, and took 24 s a trim search at a 20 ps step.
  The benches instantiate the model directly, the parser copies each token
  to a scalar string, and the model steps at 50 ps prewarped at 264 MHz
  (6 to 9 s a search).
- Verilator folds ``x != x`` to false, so NaN is read from the exponent bits.

HD3 at 250 MHz on transistors and on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hd3 bench moved to 250 MHz and 500 mVpp (``signoff sim`` at tt on the
third cut, code 16) reads -40.9 dBc at the output. The model reads about
-119 dBc there. Its cubic is referred to each section's input, so the 750 MHz
harmonic passes through the section's own low-pass, while on transistors
section 3 at its resonance swings about Q times its input and its own
harmonic reaches the output unfiltered. At 80 MHz both placements fit the
same number, so the fit cannot tell them apart. The stretch row on the
model's 250 MHz HD3 therefore passes on the model alone, and it is listed
as such in ``signoff/pending``.

Bandwidth against code
~~~~~~~~~~~~~~~~~~~~~~

``make sweeps`` (configuration ``sweeps/pomelo_sweeps.toml``, bench
``sweeps/code_sweep.sp``) runs the whole filter at every code at each
corner's own supply and temperature, section 3 extracted, on the cells of the
third cut (the tree of fde1960). The -3 dB bandwidth in MHz:

====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
corner 0      3      4      8      12     16     20     24     28     31
====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
tt     174.4  193.5  199.7  222.5  243.7  263.6  282.5  300.7  318.2  330.9
ss     144.4  161.4  166.9  187.4  206.3  224.1  240.9  256.8  271.8  282.4
ff     202.4  223.5  230.2  255.0  277.9  299.2  319.6  339.4  358.9  373.5
====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

The bandwidth rises with every code at every corner. A code step moves it
by 1.8 % at tt and code 16 (263.6 to 268.4 MHz). The same sweep on the attempt 3 bias block of
the mismatch run above read 108 to 141 MHz at ss for codes 0 to 7 and
184 MHz at code 8, with the passband dipping more than 3 dB, which is one
more reason that block was not kept.

Model HD3 against frequency and group delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweeps`` (on the tree of fde1960) also runs the model at tt, at the code its own search chose
(16), on the parameters its command bench wrote, over tone frequency and
differential amplitude (``model/pomelo_hd3_sweep_tb.sv``). HD3 at the output
in dBc:

========== ======== ======== ======== ======== ======== ======== ========
amplitude  10 MHz   25 MHz   50 MHz   75 MHz   100 MHz  150 MHz  250 MHz
========== ======== ======== ======== ======== ======== ======== ========
200 mVpp   -55.0    -54.5    -51.7    -48.2    -63.2    -97.6    -134.2
400 mVpp   -43.0    -42.4    -39.6    -36.0    -51.0    -85.3    -122.6
500 mVpp   -39.1    -38.5    -35.6    -32.0    -47.0    -81.2    -118.8
========== ======== ======== ======== ======== ======== ======== ========

HD3 grows by 12 dB for each doubling of amplitude, as a cubic does. It is
worst near 75 MHz, where the harmonic lands on the passband peak, and falls
once the harmonic leaves the passband. Above about 100 MHz the figures are
those of the model's structure only (see HD3 at 250 MHz above).

The group delay of the trimmed filter at tt, from the ac bench's response
(``signoff sim`` on fde1960, code 16), is 2.86 ns at 10 MHz, 3.26 ns at
100 MHz, 4.17 ns at 200 MHz and peaks at 11.9 ns at 252 MHz, at section 3's
resonance.

Fourth cut
----------

The fourth cut re-centres section 3, folds each p line of the bias block
from its own n line, writes the bias block by hand and places sections 1
and 2 for the folded block. It also holds the HD3 trials on sections 1 and
2, none of which is kept. Unless a line names another run, whole-filter
figures come from ``signoff sim`` of the bench at the corner with section 3
extracted, on a configuration copy that points at the trial cells. Device
currents come from a copy of the hd3 run at a fixed code (tt, code 16),
which saves each device's own ``id``.

Section 3 centred over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Section 3 read Q3 6.76, 6.73 and 5.94 alone (ss, tt, ff) and 5.89 in the
filter at fast_hot_low, so ff sat 1.3 % inside the row. Operating points
of the section alone (``signoff sim signoff/pomelo_sect3.toml sect3
--schematic`` with an operating-point print added in a copy of the bench,
half p at the held code) show where the damping comes from. With the
conductance gd at d and go at o,
Q = sqrt(gm1 gm2 C1 C2)/(C1 (gm1 + go) + C2 gd), so go/gm1 and
(C2/C1) gd/gm1 add to the 1 of the ideal cell:

=================================== ======== ======== ========
figure, third cut, schematic        ss       tt       ff
=================================== ======== ======== ========
input (V)                           1.48     1.27     1.04
d (V)                               0.967    0.951    0.929
o (V)                               0.760    0.612    0.437
M1 Vds (V)                          0.207    0.339    0.492
gm1 (mS)                            0.98     0.91     0.79
gds1 (uS)                           21.8     15.1     11.6
M2 Vds - Vdsat (V)                  0.60     0.41     0.20
gm2 (mS)                            6.70     5.95     5.28
gds2 (uS)                           164      217      362
go/gm1                              0.17     0.24     0.46
output source Vds - Vdsat (mV)      27       64       114
Q3 alone                            6.52     6.66     6.16
=================================== ======== ======== ========

The drop at ff is M2's drain conductance. o is the input less M1's Vgs and
falls by 0.32 V from ss to ff, and at ff M2 keeps only 0.2 V above its
Vdsat, so go/gm1 doubles. The output source and its cascode are not the
cause: the cascoded source's output conductance is a few uS, though the
source itself keeps only 27 mV of Vds - Vdsat at ss (pcas sits 0.19 V below
pbias there). The other end is M1: at ss d - o is 0.21 V, and M1, in weak
inversion, loses its drain resistance quickly below about 0.15 V.

d sits at M2's Vgs at every corner and o follows the input, so the two
devices share one window. M1's Vds plus M2's Vds is M2's Vgs, and what is
left of it for margins is about M2's Vgs at ss less its Vdsat at ff,
0.74 V for 24/0.25 um. Single-device reads at 0.95 mA (plain ngspice, tt
27 C, ss -40 C, ff 85 C) put that sum within 0.67 to 0.80 V for every M2
from 16/0.15 to 60/0.5 um. A longer M2 lowers gds2 at a fixed Vds but
raises its Vdsat and lowers its Vgs, so in the circuit it gained nothing.

Trials on section 3 alone (schematic, trimmed on its own f0, input moved
about the corner's common mode):

================================= ==== ====== ====== ==== ===========
change                            ss   ss+0.1 ff-0.1 ff   codes ss/ff
================================= ==== ====== ====== ==== ===========
third cut, M2 24/0.25, C1 4 units 6.52 4.60   5.12   6.16 21/7
M2 20/0.35                        6.18 5.77   2.51   4.29 31/15
M1 current 3 units, C2 x1.5       6.44 4.92   5.14   6.24 24/7
M2 28/0.3                         6.42 4.01   4.89   6.03 22/8
M2 24/0.18, C1 4 units            5.97 2.11   6.24   6.84 15/3
M2 24/0.18, C1 5 units            5.90 3.15   5.67   6.35 20/5
M2 24/0.18, C1 5 units, M1 40/0.5 6.97 3.75   6.24   7.42 23/7
================================= ==== ====== ====== ==== ===========

A weaker M2 (20/0.35) forces the search to higher codes, and the larger
current then lifts M2's Vdsat at ff. The shortest M2 has the lowest Vdsat
for its Vgs (0.187 V at ff against 0.232 V), so it holds Q at ff, but its
larger gm2 first moved f3 up and the search down to code 3 at ff. C1 is
therefore scaled with gm2, from 4 to 5 units, which puts the codes back.
A longer M1 raises Q by lowering gd, but it puts M1's transit pole near
15 f0, which the quasi-static models do not show, so M1 stays at 0.35 um.

The change kept is M2 at 24/0.18 um, C1 at 5 units and C2 at 92 units
(``signoff run signoff/pomelo_sect3.toml``, DRC, LVS and extraction clean,
and the loop bench on the whole filter, section 3 extracted):

================================== ===== ===== ===== ==============
figure                             ss    tt    ff    fast_hot_low
================================== ===== ===== ===== ==============
code, whole filter                 25    16    9     9
f3 in the filter (MHz)             246.1 254.8 255.0 253.3
Q3 in the filter                   6.25  6.62  6.24  6.12
inner margin in the filter (deg)   8.61  7.99  8.46  8.66
Q3 alone                           6.23  6.62  6.22
inner margin alone (deg)           8.62  8.02  8.55
================================== ===== ===== ===== ==============

The spread over the corners fell from 13.8 % to 6.4 %. Q3 alone with the
input moved (extracted, codes held from each corner's own search):

=========== ====== ======= ==== ======= ======
corner      -0.1 V -0.05 V 0    +0.05 V +0.1 V
=========== ====== ======= ==== ======= ======
ss (1.48 V) 6.59   6.47    6.23 5.69    4.33
tt (1.27 V) 6.56   6.62    6.62 6.54    6.33
ff (1.04 V) 5.35   5.88    6.22 6.44    6.55
=========== ====== ======= ==== ======= ======

Section 3 holds the q row for inputs from 1.17 to 1.37 V at tt, up to about
1.51 V at ss and down to about 0.99 V at ff. It does not hold a move of
0.1 V at ss upwards or at ff downwards, and the third cut did not either
(5.32 and 4.70). A section 2 output lower at ss or higher at ff is
welcome; the range above is what section 2 must deliver.

Over the fixed-seed mismatch run of section 3 alone (``signoff sim
signoff/pomelo_sect3.toml sect3 --corner tt --samples 30``, extracted, each
sample trimmed on its own f0) Q3 reads 6.53 to 6.62 with a sigma of 0.023,
the inner margin 7.98 to 8.07 degrees and the code 14 to 19. The loop bench
was not run over mismatch.

The output source keeps only 27 mV of Vds - Vdsat at ss, because pcas sits
0.19 V below pbias there (0.26 V at tt, 0.33 V at ff), while its cascode keeps
0.63 V at ss. The p units want pcas about 0.3 V below pbias at every corner
(their Vdsat, 0.16 to 0.19 V, plus 0.1 V), and the cascodes of d and o have
room for it at ss and ff, so a pcas taken from the coded line should hold
that offset.

Bias block with folded p lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of this section are from the block decks on commit b0945ab,
before the next steps moved pcas to four units and gave nbias1 44 fixed
units (see "Sections placed for the folded bias block").

The bias block is now written by hand from a few unit subcircuits. A DAC
unit (pfet 4/2 um) and its drain-side code switch form
``pomelo_bias_dac1``, and ``pomelo_bias_dac2`` to ``pomelo_bias_dac16``
instantiate it twice per level, so every unit is its own instance and its
own mismatch draw. The repeated shares, mix diodes and reference units use
the same binary groups (``pomelo_bias_nfet2`` to ``pomelo_bias_pfet16``).
The CTAT core, its follower mirror and the loop-bench break in
``pomelo_bias_open`` are unchanged.

Each line pair has one mix and one DAC bank, on the n side. The p line of
the pair is folded from its n line: ``pomelo_bias_fold1`` holds a section
sink unit (nfet 4/0.5 um with its 4/0.5 um cascode on ncas) on the n line,
feeding a section source unit (pfet 10/0.5 um with its 10/0.15 um header and
a 10/0.5 um cascode on pcas) as a diode. An error of the reference, the mix
or the bank then moves IBN and IBP of a folded section alike and is trimmed
out, and only the fold and the p diode are lifted into I1.

================ =========================================== ==============
line             made from                                    unit at tt
================ =========================================== ==============
nbias            18 + code bank units into 2 sink units       24.67 uA
pbias            8 fold units on nbias                        24.62 uA
nbias1           22 + code bank units into 1 sink unit        24.88 uA
pbias1           8 fold units on nbias1                       24.84 uA
pcas             1 sink unit on nbias into a 1.5/0.5 um pfet  0.305 V
ncas             16 PTAT units into a 0.84/1.2 um nfet        1.06 V
================ =========================================== ==============

Unit currents are from ``bias_dc.sp`` (tt, 27 C, 1.8 V, code 16), against
24.70, 24.70, 24.91 and 24.67 uA before. pcas now follows the code, so the
section sources keep 89 mV over Vdsat at tt, 64 mV at ss, -40 C and 1.71 V
and 111 mV at ff, 85 C and 1.89 V at code 16 (59 mV before). The block's
own cascodes (bank, ncas source) stay on a PTAT level of their own
(``cascode``), because a bank cascode on the coded pcas would close a loop
through nbias that can hold itself off.

Section 1's pbias1 now has section 1's n slope (k = 1.0, not 0.95), because
the fold copies nbias1. The n-to-p ratio no longer moves with process or
code: before, pbias/nbias read 1.04 at ss and 0.93 at ff (27 C, code 16)
and fell by 2 % from code 0 to 28, and now reads 0.996 to 0.998 everywhere.

Mismatch of the lines
^^^^^^^^^^^^^^^^^^^^^

``benches/design/bias_mismatch.sh`` runs ``bias_mismatch.sp`` over 30 fixed
seeds (tt_mm, 27 C, code 16): the block alone, loaded by copies of the
section units at their own x and y (section 1: 23 sinks at 0.19 V and 14
sources at 1.13 V; section 2: 29 sinks at 0.35 V and 18 sources at 1.25 V,
both counts parameters of the deck). Each sample is read twice, once on the
block's lines and once with the same devices on the nominal line levels, so
the block's own share is their difference.

========= ======== ============ ============ ============
section   I1       sigma(I1)    loads alone  block share
========= ======== ============ ============ ============
1         187 uA   5.81 %       2.41 %       4.50 %
2         275 uA   4.03 %       1.43 %       3.82 %
========= ======== ============ ============ ============

The block share still holds the error of each n chain (nbias1 against nbias
spreads by 3.7 % in unit current), which is common to IBN and IBP of its
section. 8 fold units give about 2.8 % (section 2) and 3.7 % (section 1)
after that is taken out, above the 2 % aimed at. Each fold unit draws 25 uA,
so 2 % needs about 12 units a fold and 0.6 mA for the two folds.

On the whole filter (``signoff sim`` ac, tt, 30 samples, section 3 extracted)
the ripple reads 0.51 to 1.507 dB, one sample 7 mdB above 1.5 dB and the
next worst 1.10 dB, against 0.51 to 2.26 dB with 4 over before.

Whole filter
^^^^^^^^^^^^

``signoff sim`` on the trim, ac and loop benches, section 3 extracted:

======== ===== ========= ======== ============ ============ ============ ======= =======
corner   code  bw MHz    ripple   f1 / Q1      f2 / Q2      f3 / Q3      ring 2  core
======== ===== ========= ======== ============ ============ ============ ======= =======
tt       16    262.2     0.55 dB  101.7/0.679  191.5/1.71   252.3/6.76   6.27    51.9
ss       26    261.0     1.55 dB  106.0/0.692  194.1/1.68   246.7/7.00   6.38    54.6
ff       9     265.2     0.78 dB  104.8/0.652  190.0/1.70   259.2/6.11   6.21    52.4
======== ===== ========= ======== ============ ============ ============ ======= =======

The bandwidth holds over -40 to 85 C and 1.71 to 1.89 V with the held code
(260.0 to 262.5 MHz at tt, 259.8 to 264.1 at ss, 262.8 to 266.0 at ff).

Supply, wake and power-down
^^^^^^^^^^^^^^^^^^^^^^^^^^^

``bias_dc.sp`` now reads every line at codes 0, 3, 16, 28 and 31, at -40,
27 and 85 C and at 1.71, 1.8 and 1.89 V. The largest move from 1.71 to
1.89 V over codes 3 to 28 is:

======== ============ ============ ============ ============
corner   nbias        pbias        nbias1       pbias1
======== ============ ============ ============ ============
tt       0.63 %       0.93 %       0.23 %       0.57 %
ss       0.75 %       1.11 %       0.26 %       0.60 %
ff       0.57 %       0.96 %       0.21 %       0.60 %
======== ============ ============ ============ ============

At code 16 the worst is 0.61 % (pbias, ss, 85 C). Every line moves by more at
high codes, where the bank runs short of headroom under its cascode, and
the p lines add 0.2 to 0.4 % from the output conductance of the cascoded
copy. This misses the 0.5 % aimed at above code 16.

The block draws 568 uA at tt (274 uA before), 400 uA of it in the two folds,
and the whole filter 5.24 mA at tt and 5.37 mA at ff (supply bench). Power-down
current is 0.038 uA at ff, 85 C (0.026 uA of it in the block). The CTAT core
keeps 51.9, 54.6 and 52.4 degrees at tt, ss and ff.

The wake bench reads 160.0 ns at ss (109.5 ns before) and 130.0 ns at ff,
so the wake row is missed at ss. ``bias_wake.sp`` at ss, -40 C, 1.71 V,
code 16 shows why: nbias settles in 70 ns, but pbias, pbias1 and pcas follow
it through the folds and settle in 118, 114 and 120 ns, and ncas in 97 ns.
The old p lines were charged by their own banks, whose mix nodes were
clamped fully on in power-down. A cascode level with 16 sinks instead of 4
did not help (ncas 113 ns).

Design failures met on the way
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

- With the p shares gone the core rail carried less current, so its drop
  no longer matched the ncas rail and ncas fell from 1.066 to 1.001 V, which
  took 6 % off nbias. Fix: the ncas rail widened to 11 um and the cascode
  level's rail narrowed to 2.8 um, so each drop matches the core rail's.
- A cascode level diode scaled by width for a quarter of the current
  (1.12/1 um) sat 0.13 V high and left the banks 0.16 V. Fix: 1.12/1.8 um,
  0.38 V as before.
- A pcas diode of 2.5/0.5 um left the section sources 7 mV over Vdsat.
  Fix: 1.5/0.5 um.
- The ripple at ss rose from 0.80 to 1.55 dB. Cause: the sections' unit
  counts were tuned against the old n-to-p ratio, which rose by 4 % at ss and
  fell by 7 % at ff. With the ratio held, section 1's I1 is about 6 % higher
  at ss, f1 reads 106.0 MHz (97.9 before) and Q2 1.68 (1.87 before). Not
  fixed in the block, because the ratio drift was itself an error that the
  counts had absorbed. The sections must be retuned for a fixed ratio.

Where section 2's harmonic is born
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The amplitude of each device's 80 MHz current against its bias, on the
cells of a7a8908 (half p, tt, code 16):

================= ======== ========== ====== ====== ========
device            I (uA)   swing (uA) ratio  gm/I   gm/gds
================= ======== ========== ====== ====== ========
section 1 M1      177      148        0.84   12.3   24
section 1 M2      376      88         0.23   6.8    8.0
section 1 sink    553      35         0.06   10.3   5.7
section 2 M1      265      34         0.13   12.3   37
section 2 M2      477      113        0.24   13.9   38
section 2 sink    742      9          0.01   11.2   41
================= ======== ========== ====== ====== ========

Section 2's M1 carries far less than the sum of its capacitor currents,
because the currents of C1 and C2 are nearly in antiphase at 80 MHz. M2
carries C2's whole current on IBP at a gm/I of 13.9, so its Vsg error is
the largest one in section 2, and it reaches the output lifted by
``|1 + jw C1/gm1|``. At fixed f0 and Q, M2's current ratio goes as
(w/w0) (gm2/IBP) sqrt(n/m) times the swing of y. gm2/IBP is held by the
level plan, since y sits one Vsg above x, x must keep the sink in saturation
at ff and y must keep the IBP source in saturation at ss. What remains is
m: a weaker M1 or a larger IBP raises m, lowers n towards 1 and cuts C2
against gm2.

The hd3 bench now splits the output harmonic into the share born in each
section. It takes the 240 MHz phasor at each section output from the
transient and carries it to the output with the small-signal gain of the
later sections at 240 MHz, so the three shares add up to the output
harmonic exactly. On a7a8908 the ss corner reads -57.8 dBc from shares of
-40.7 dBc (section 1), -43.1 dBc (section 2) and -52.2 dBc (section 3): the
pass at ss is a cancellation, and section 1's sink sits 0.028 V inside
triode at the trough.

HD3 attempts of the fourth cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each trial was retuned at tt, code 16, on a plain ngspice copy of the whole
filter (fit of each section as in the loop bench) and then run through the
sign-off where the table says so. HD3 in dBc, 400 mVpp at 80 MHz, with each
section's share at the output in parentheses (section 1, 2, 3):

================================================ ===================== ===================== =====================
trial                                            tt                    ss                    ff
================================================ ===================== ===================== =====================
a7a8908 as kept                                  -34.6 (-44.9 -38.0    -57.8 (-40.7 -43.1    -37.1 (-44.1 -42.5
                                                 -61.5)                -52.2)                -61.5)
6: section 1 M2 40/0.2, C1 and C2 retuned,       -31.6, section 2      --                    --
section 2 unchanged (copy at code 16)            output at 1.40 V
7: and section 2 M2 160 or 200/0.2 with 32 IBP   not run, section 2    --                    --
and 43 sink units                                output at 1.47 V
8: section 2 M1 7/0.2 (m 3.3), C1 and C2         -35.0 (-41.9 -39.9    -37.2 (-43.4 -33.8    --
retuned                                          -62.2)                -64.0)
9: and IBP 27 units, sink 38 units, M2 480/0.2   -35.8 (-39.5 -41.3    -29.3 (-43.2 -27.6    -35.5 (-36.7 -40.1
(m 5.0), C1 and C2 retuned                       -65.7)                -50.0)                -61.9)
================================================ ===================== ===================== =====================

Trial 6 gives back 1.8 dB of passband gain (-5.18 to -3.42 dB at tt, code
16), but the larger drive raises section 2's harmonic by 3 dB, and section
1's taller y lifts section 2's output by 0.13 V, which section 3's input
window does not take. Trial 7 used that level for a denser M2; the output
rose further, because x and y move together. Trial 8 takes the level up in
a dense section 2 M1 instead and raises m, which cuts M2's swing from 0.29
to 0.20 of IBP. Trial 9 adds 0.45 mA to section 2 for m near 5 and cuts it
to 0.15.

At tt trial 9 reads a passband gain of -3.66 dB, 0.55 dB
of ripple, 57.9 dB at 528 MHz and 262.3 MHz at code 15. The trim holds at
codes 24 (ss) and 8 (ff) with 258.5 to 263.0 MHz over the supply and
temperature crossings. It is not kept, for four reasons:

- The loop bench can no longer fit section 2. With gm1 near 2 mS, section
  3's input current, which peaks near f3, bends section 2's response, and
  the fit over 1 to 210 MHz misses by 6.6 %. The run is voided, so q3,
  both margins and the core margin give no value. The same log reads
  ring margin 4.74 dB, Q3 6.76, inner margin 6.8 degrees and core margin
  51.8 degrees at tt, code 15.
- The ripple over the mismatch run is worse (0.50 to 2.78 dB, 7 of 30
  above 1.5 dB, against 4 of 30), because IBN/I1 rose from 2.8 to 3.7 and
  lifts the line mismatch into I1 by that much.
- At ss, section 2's own share rises to -27.6 dBc, although every device of
  section 2 keeps Vds - Vdsat of 0.007 V or more at the trough. The cause
  was not isolated by a run. The dense M1 runs at its lowest gm/I at ss,
  -40 C, where m and the retuned n move furthest from their tt values.
- Section 1's share is now the larger one at tt (-39.5 dBc). Its sink
  leaves saturation at the trough at every corner (-0.009 V at tt), and
  its M1 swings 0.87 of its bias.

The trimmed response rises 4.1 dB above its 10 MHz level at 250 MHz in
trial 9 against 1.5 dB in a7a8908 (tt, code 16, plain copy), so trial 9 also
moves away from the prototype above 200 MHz.

Runs on the trial 9 cells: hd3 at tt, ss and ff, trim at ss and ff, ac at tt
(with its mismatch run) and loop at tt. Supply, wake and the loop at ss and
ff were not run. Trial 8 ran hd3 at tt and ss only.

What limits HD3
~~~~~~~~~~~~~~~

Both sections are bound by the level chain. Section 2's M2 density is fixed
by y - x, which the IBP source at ss and the sink at ff pin near 0.9 V at
tt, so its swing can only fall through m, and a large m leaves gm1 so small
that section 3's input current bends section 2's response and the bias
mismatch is lifted harder into I1. Section 1's M1 sits 0.9 V below its
fixed input with a sink that needs about 0.11 to 0.14 V of Vdsat, so its
sink leaves saturation at the trough at tt and ss whatever the section 2
design, and its share falls to about -40 dBc once section 1 stops losing
gain. A row of -42 dBc at every corner therefore needs a change beyond the
unit counts and capacitors of the two folded cells: a sink unit of lower
Vdsat on section 1's line, a section 2 output level that does not carry
M2's Vsg, or a section 3 window that takes a higher input.

HD3 at 250 MHz and 500 mVpp on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim benches/design/pomelo_design.toml hd3_250`` runs the hd3
bench with a 500 mVpp tone at 250 MHz (deck ``benches/design/hd3_250.sp``)
on the cells of a7a8908, section 3 extracted:

====== ===== ============== ============= ==========================
corner code  fundamental    HD3           section 3 share
====== ===== ============== ============= ==========================
tt     16    98.3 mV        -40.9 dBc     -40.9 dBc
ss     25    77.8 mV        -41.6 dBc     -41.6 dBc
ff     9     92.8 mV        -44.7 dBc     -44.7 dBc
====== ===== ============== ============= ==========================

Sections 1 and 2 give -97 dBc or less at the output, since their 750 MHz
harmonic passes section 3's stopband. The whole harmonic is born in section
3 at its resonance.

Sections placed for the folded bias block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the folded bias block the n-to-p ratio of each line pair no longer
moves with process, and the ripple at ss rose to 2.27 dB (ac bench, ss,
commit b0945ab, section 3 extracted). The loop bench fits on the same
commit show where it comes from:

======== ===== ============ ============ ============ ==========
corner   code  f1 / Q1      f2 / Q2      f3 / Q3      ripple
======== ===== ============ ============ ============ ==========
tt       16    101.7/0.679  191.4/1.70   252.4/6.65   0.52 dB
ss       27    107.9/0.691  197.3/1.68   244.0/6.47   2.27 dB
ff       9     104.8/0.652  189.6/1.70   263.4/6.28   1.11 dB
======== ===== ============ ============ ============ ==========

The ripple column at tt and ff is computed from the fitted biquads (the ac
bench at ss reads 2.27 dB against 2.28 dB from its fit). The same loop run at
ss with 27 C and 1.8 V reads f1/f3 of 0.446 and f2/f3 of 0.813, against
0.442 and 0.809 at -40 C and 1.71 V, so the spread comes with the process,
not with temperature or supply. At ss sections 1 and 2 run about 10 % and
7 % fast against section 3, and at ff section 2 runs 5 % slow. The old
block hid this because its separate p chains drifted by +4 % at ss and
-7 % at ff, which lowered I1 = IBN - IBP at ss and raised it at ff.

Common changes to the unit counts or capacitors move every corner alike and
cannot take the spread out. Fitted biquads scaled by common factors on f1,
f2 and Q2 leave at best 1.55 dB at ss and ff. The trim code, however, is
tied to the process (27 at ss, 16 at tt, 9 at ff), so a section that tracks
the code more weakly than the others falls back at ss and gains at ff.
Section 1 has its own line pair, so its DAC bank can take a larger fixed
part. With the code's step on nbias1 taken from 1/(22 + code) to
1/(44 + code), the fitted biquads predict 0.94 dB at every corner once f1
is lowered 4 % at tt.

The change kept (commit e732d35):

- nbias1's bank holds 44 fixed units instead of 22, and its mix diode 31.9
  units instead of 20. With a 31.6-unit diode the section unit read
  25.09 uA at tt, 27 C, code 16 (``bias_dc.sp``; 24.88 uA before), so the
  trim device was widened from 6.4 to 7.5 um to bring it back to about
  24.9 uA. The block deck was not rerun on the final width.
- Section 1's C1 and C2 are both 4 % larger (5.87 and 3.58 pF).
- Section 2 is unchanged. A trial that raised C2/C1 by 12 % took Q2 from
  1.70 to 2.00 and the ripple at tt to 1.72 dB, so Q2 is far more sensitive
  to the capacitor split than the square root of the ratio.

Loop bench on the cells of e732d35, section 3 extracted:

======== ===== ============ ============ ============ ======= ======= =====
corner   code  f1 / Q1      f2 / Q2      f3 / Q3      ring 2  margin  core
======== ===== ============ ============ ============ ======= ======= =====
tt       17    99.3/0.679   195.3/1.71   256.5/6.62   6.26    7.72    51.9
ss       28    98.3/0.694   200.0/1.69   247.0/6.48   6.32    7.86    54.6
ff       8     105.1/0.652  184.2/1.70   258.0/6.37   6.23    8.12    52.4
======== ===== ============ ============ ============ ======= ======= =====

Ring 2 is the folded ring margin in dB, margin section 3's inner phase margin
in degrees and core the bias core's phase margin in degrees. f1/f3 now reads
0.387, 0.398 and 0.407 at tt, ss and ff (0.392 in the prototype), against
0.403, 0.442 and 0.398 before. Section 2's spread (f2/f3 0.761, 0.810 and
0.714) is unchanged and now sets the ripple at ff. Q2 sits near 1.70 at
every corner, below the prototype's 1.81, which the fitted biquads show
costs less than the f2 spread does.

Trim codes spread one code wider than before: the slow corner trims to code
28, which is the top of the range the trim_code row allows. A copy of
e732d35 with both lines' current raised by about 5 % at code 16 (nbias's mix
diode from 8.63 to 8.21 units, nbias1's from 31.9 to 30.4 units) trims to
codes 15, 26 and 7 at tt, ss and ff, with the held-code bandwidth at 256.8 to
264.9, 258.0 to 266.3 and 257.0 to 263.8 MHz (trim bench only). Its ripple,
level plan, HD3 and wake were not run, so it is not in the tree.

Wake with pcas from four units
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``bias_wake.sp`` at ss, -40 C, 1.71 V and code 16 shows why the p lines
waited on nbias. pcas is clamped to vss in power-down, and at release its
pfet diode lifts it to about 0.54 V while nbias is still low, so its one
sink unit carries nothing. Once nbias is up, that single 25 uA unit pulls
the pcas line down by 0.33 V, which takes about 40 ns. Meanwhile the fold
cascodes sit on a pcas that is too high, the fold sources fall out of
saturation and pbias undershoots to 0.18 V (0.45 V final).

pcas is now made by four units (``pomelo_bias_pcas1``, a coded sink unit
into a 1.5/0.5 um pfet diode), on a rail of 16 um to keep its drop:

======================== =========== ============
line settling to 2 %     one unit    four units
======================== =========== ============
nbias                    69.6 ns     70.2 ns
pbias                    118.0 ns    86.9 ns
pcas                     120.4 ns    91.7 ns
ncas                     96.9 ns     88.9 ns
pbias1                   114 ns      87.7 ns
block current            424 uA      478 uA
power-down current       0.57 nA     0.57 nA
======================== =========== ============

The four units cost 75 uA. Two other trials did not help. An nbias bank
with twice the current (mix diode halved, four line diode units) settled
nbias in 83 ns instead of 70 ns, because its mix node then settles more
slowly. An ncas generator with twice the current and diode width settled
ncas in 106 ns and moved its level by 22 mV. The remaining tail of nbias comes
from ncas dipping to 0.80 V as the sinks turn on, which starves the share
cascodes, but the deck's 110 cascoded loads on ncas overstate that, because
in the filter only the block's own cascodes sit on ncas.

Whole filter, wake bench on e732d35 (section 3 extracted): 97.97 ns at tt,
107.97 ns at ss and 107.97 ns at ff, against 157.97 ns at ss on b0945ab.

Ripple over the mismatch run
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

ac bench at tt with 30 samples on e732d35: 0.49 to 1.542 dB, one sample
(sample 1) 42 mdB above 1.5 dB. On b0945ab's sections the worst sample read
1.507 dB. The shift of section 1 against the code leaves the mismatch as it
was, and the nominal ripple at tt rose from 0.52 to 0.84 dB, which takes
the same share off the margin of every sample.

Twelve fold units on each p line (a copy of e732d35's block, 200 uA more)
read 0.53 to 1.655 dB over the same 30 samples, sample 1 again the worst,
with the nominal ripple unchanged (0.84 dB). The extra units change which
draw each device takes, so the samples are not matched one to one, but the
worst sample did not improve. Its error therefore lies outside the folds,
most likely in the n chains (nbias1 against nbias) or in the sections' own
devices, and the change was not kept. The sections' fits per sample, as in
the mismatch table above, were not run on this cut.

Sign-off benches on e732d35
^^^^^^^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/pomelo.toml BENCH --corner C`` on commit e732d35,
section 3 extracted, the other blocks on their schematics. The trim rows
run the held code over -40 and 85 C and 1.71 and 1.89 V. ac at ss and ff
ran without samples.

=========================== =============== =============== ===============
figure                      tt              ss              ff
=========================== =============== =============== ===============
trim code                   17              28              8
bandwidth, held code (MHz)  260.7 to 267.4  259.5 to 266.7  258.0 to 263.5
ripple, 1 to 200 MHz        0.84 dB         0.85 dB         1.22 dB
ripple over 30 samples      0.49 to 1.54 dB not run         not run
attenuation at 528 MHz      56.6 dB         57.1 dB         56.7 dB
passband gain               -5.30 dB        -6.03 dB        -6.03 dB
rejection at 528 MHz (tone) 57.0 dB         57.8 dB         57.1 dB
Q3                          6.62            6.48            6.37
section 3 inner margin      7.72 deg        7.86 deg        8.12 deg
ring margin, section 2      6.26 dB         6.32 dB         6.23 dB
bias core margin            51.9 deg        54.6 deg        52.4 deg
wake                        97.97 ns        107.97 ns       107.97 ns
supply current              5.46 mA         not run         5.40 mA
power-down current          0.0015 uA       not run         0.041 uA
HD3, 80 MHz                 -34.3 dBc       -37.0 dBc       -36.6 dBc
HD3 share, section 1        -45.4 dBc       -38.0 dBc       -46.7 dBc
HD3 share, section 2        -36.3 dBc       -36.9 dBc       -39.1 dBc
HD3 share, section 3        -66.8 dBc       -53.8 dBc       -67.5 dBc
noise, 1 to 264 MHz         1046.3 uV       not run         not run
=========================== =============== =============== ===============

The loop figures come from the loop bench on a copy of the same cells. The
HD3 row stays missed at every corner. At ss section 1's sink reads -39 mV of
Vds - Vdsat at the trough and section 2's source 43 mV, and section 1's
share rises to -38.0 dBc there.

Design failures met in this cut
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

================================= ====================================== ===========================================
failure                           cause                                  fix
================================= ====================================== ===========================================
ripple 2.27 dB at ss              the folded block holds the n-to-p      nbias1's bank given 44 fixed units, so
                                  ratio, and sections 1 and 2 run 10 %   section 1 tracks the code less, and section
                                  and 7 % fast against section 3 at ss   1's capacitors raised 4 %
wake 158 ns at ss                 one 25 uA unit pulls pcas down from    pcas from four units
                                  the level its diode reached before
                                  nbias was up; pbias undershoots
Q2 2.00 in a capacitor trial      Q2 moved 17 % for a 12 % change of     section 2 left unchanged
                                  C2/C1
trim code 28 at ss                section 1 slowed at tt by 4 %, so the  open; a 5 % rise of both lines' current
                                  codes rose one step                    trims to 15/26/7, other rows not run
ripple 1.54 dB in one of 30       the worst sample's error is outside    open; twelve fold units made it 1.655 dB
samples                           the folds
model bench without a value       the parameter writer counted fixed     the writer follows each fixed group down
                                  DAC units by the flat instance names   its bank subcircuits to the
                                  of the generated cell, and the hand-   pomelo_bias_dac1 units (44 for section 1,
                                  written cell has none, so the CI run   18 for sections 2 and 3), with a test case
                                  on 25716b0 gave no model figure        of known count and one of an undefined group
================================= ====================================== ===========================================

The CI run on 25716b0 repeated every transistor figure of the table above,
and the model bench on 0c448ed, with the writer mended, reads its bandwidth
within 0.22 %, 0.002 % and 0.79 % of the transistors at tt, ss and ff at the
codes its own search chose (17, 28 and 9).

Neutralised input of section 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Near f3 section 3's output swings about Q3 times its gate and lags it by
about 90 degrees. M1's gate-source capacitance (40/0.35 um in ten fingers,
about 80 fF) then draws a current from mid2 that acts as a negative
conductance, and section 2's Q rises near f3. Below f3 the output is in
phase and larger than the gate, so the same capacitance acts as a negative
capacitance on mid2. On main at 409231f the trimmed response rose 1.54 dB
above its 10 MHz level at 249 MHz at tt and 3.17 dB at 240 MHz at ss (ac
bench, section 3 extracted), against the prototype's 0.48 dB. Each section
fitted inside the filter matched its biquad within 0.1 dB, except section
2's own response (mid2 over mid1), which rose 0.30, 1.15, 1.49 and 0.76 dB
above its fit at 220, 240, 250 and 260 MHz.

A capacitor Cn from each input to the other half's output returns that
current. The two currents add to jw (Cgs + Cn) vin + jw (Cn - Cgs) vo, so
with Cn near Cgs the input becomes a plain capacitance of about 2 Cgs. That
load on mid2 lowers f2, and the held-code bandwidth falls with it.

Ideal capacitors were tried first, on a copy of the ac bench's run at tt
with section 3 extracted, from mid2p to voutn and from mid2n to voutp. The
peak is the largest rise of the response above its 10 MHz level, and the
ripple is the ac bench's figure from 1 to 200 MHz. The rows at 40 and
120 fF come from an earlier trial of the same kind, which kept no code or
bandwidth.

======== ===== ============ ======= ======================
Cn       code  bandwidth    ripple  peak
======== ===== ============ ======= ======================
none     17    265.1 MHz    0.84 dB 1.54 dB at 249 MHz
40 fF    .     .            0.64 dB 0.74 dB at 246 MHz
50 fF    17    263.1 MHz    0.59 dB 0.55 dB at 246 MHz
60 fF    17    262.7 MHz    0.55 dB 0.45 dB at 64 MHz
70 fF    17    262.2 MHz    0.51 dB 0.45 dB at 64 MHz
80 fF    18    266.0 MHz    0.51 dB 0.46 dB at 176 MHz
90 fF    18    265.5 MHz    0.57 dB 0.55 dB at 176 MHz
120 fF   .     .            0.84 dB 0.81 dB at 176 MHz
======== ===== ============ ======= ======================

Each side then got a cap_mim_m3_1 with its top plate on the input, so the
bottom plate's load falls on the output beside C2. The 5.8 um and 5.0 um
squares were drawn, extracted and run on the ac bench at each corner
(``signoff sim signoff/pomelo.toml ac --corner C --samples 0``). The other
sides were run on copies of the 5.8 um run with only the two capacitors'
w and l changed, and the 5.0 um copy agreed with its drawn run within
5 mdB of ripple. Capacitance is the kit's at tt.

====== ====== =================== =================== ===================
side   Cn     tt                  ss                  ff
====== ====== =================== =================== ===================
none   .      17, 0.84, 1.54/249  28, 0.85, 3.17/240  8, 1.22, 0.49/153
4.6    45 fF  17, 0.58, 0.65/246  28, 0.98, 2.28/235  9, 1.06, 0.73/162
5.0    53 fF  17, 0.54, 0.50/246  28, 1.02, 2.15/235  9, 1.10, 0.79/162
5.4    62 fF  17, 0.51, 0.45/64   29, 1.09, 2.06/238  9, 1.14, 0.86/162
5.8    71 fF  17, 0.49, 0.47/172  29, 1.15, 1.91/238  9, 1.18, 0.94/162
6.2    81 fF  18, 0.54, 0.51/176  not run             9, 1.23, 1.02/162
====== ====== =================== =================== ===================

Each entry gives the code, the ripple in dB and the peak in dB at its
frequency in MHz. The 5.8 um square gave the lowest ripple at tt and was
drawn first. It lowered the held-code bandwidth at tt from 265.1 to
261.9 MHz, and the slow corner then trimmed to code 29 (trim bench at ss,
trim_code row missed). The 5.0 um square is kept. It is the smallest side
that brings the peak at tt down to the prototype's, and the slow corner
stays at code 28. A copy with the 5.8 um square and section 2's C2 lowered
by 150 fF (44.98 to 44.14 um) trimmed ss back to code 28, but the ripple at
tt rose to 0.66 dB, so it was not kept.

The peak falls from 1.54 to 0.50 dB at tt and from 3.17 to 2.15 dB at ss.
At ff the dip near 200 MHz fills and the bump at 162 MHz rises from 0.49
to 0.79 dB, so the ripple there falls from 1.22 to 1.10 dB. At ss the
ripple rises from 0.85 to 1.02 dB. The loop bench's fits on the kept cell
(``signoff sim signoff/pomelo.toml loop --corner C``) show why:

======== ===== ============ ============ ============ ======= ======= =====
corner   code  f1 / Q1      f2 / Q2      f3 / Q3      ring 2  margin  core
======== ===== ============ ============ ============ ======= ======= =====
tt       17    99.4/0.679   191.5/1.79   255.3/6.70   5.87    8.19    51.9
ss       28    98.4/0.694   195.5/1.77   245.8/6.56   5.91    8.39    54.6
ff       9     106.5/0.652  186.3/1.78   262.4/6.37   5.87    8.58    52.4
======== ===== ============ ============ ============ ======= ======= =====

Against the same table for e732d35 above, f2 falls by about 2 % and Q2
rises from about 1.70 to 1.77 to 1.79, near the prototype's 1.81, because
the negative capacitance below f3 is gone. The peak left at ss comes from
section 3's place: at ss f3 sits 4.2 % below the prototype, f1 2.1 % below
and f2 0.4 % above, and the higher Q2 now adds to the rise near 200 MHz. A
change to section 3's capacitors would move every corner alike, so it was
not tried. The ring margin of section 2 falls by about 0.4 dB and section
3's inner margin rises by about 0.5 degrees.

Section 3 alone (``signoff run signoff/pomelo_sect3.toml``, SIGNOFF PASS,
DRC and LVS clean) reads Q3 6.69, 6.33 and 6.19 at tt, ss and ff, with the
inner margin at 7.90, 8.36 and 8.58 degrees (codes 17, 30 and 9). Q3 stays
in its window alone and in the filter, so C1 and C2 were not retuned. The
trim bench at tt finds code 17, with the held-code bandwidth at 258.7 to
265.0 MHz over supply and temperature. At ss it finds code 28, with 257.5 to
264.5 MHz (259.5 to 266.7 MHz before), so the function_typical row at ss
keeps 1.4 MHz above its 256.08 MHz floor.

Over its 30 fixed-seed mismatch samples at tt (``signoff sim
signoff/pomelo.toml ac --corner tt``) the ac bench reads 0.487 to 1.124 dB
of ripple, sample 1 again the worst, against 0.49 to 1.542 dB before. The
nominal ripple fell from 0.84 to 0.54 dB, and that margin carries over to
every sample, so the ripple_mismatch row is met.

Section 2's own response (mid2 over mid1) was fitted from 1 to 210 MHz on a
copy of the ac bench's run at tt that also writes mid1 and mid2 (code 17 in
both). Its rise above the fit is:

============= ======= ======= ======= ======= ===============
cell          220     240     250     260     fit f2 / Q2
============= ======= ======= ======= ======= ===============
409231f       +0.35   +1.20   +1.54   +0.82   195.0/1.71
53 fF         +0.16   +0.39   +0.35   -0.01   191.3/1.79
============= ======= ======= ======= ======= ===============

The rise is in dB at each frequency in MHz. About a quarter of the lift is
left, since 53 fF is less than M1's Cgs. A larger capacitor takes more of
it out at tt but costs the slow corner its code, as the trials above show.

``signoff run signoff/pomelo.toml -j 3`` on this cell ends SIGNOFF OPEN
with 15 of 16 rows met and hd3 open: -34.4, -37.1 and -38.0 dBc at tt, ss
and ff (-34.3, -37.0 and -36.6 dBc before). Rejection at 528 MHz reads
55.7 to 57.7 dB, wake 97.97 to 107.97 ns, supply current 5.46 mA and
power-down current 0.043 uA. The noise stretch row reads 1061.9 uV against
1046.3 uV before.

The capacitors sit below the trunks, mirrored about the middle of the two
input trunks as the trunk pairs are, one beside the inp trunk and one
beside the inn trunk. Each has its own met3 bottom plate. The input line
leaves the top plate on met4 to its trunk, and the output line leaves the
bottom plate below it on met4, outn one line below outp as at the array.
Both input trunks run down to the input line and up to the same height, so
each input carries the same wire. The extracted cell (``signoff extract``)
holds 2.10 and 2.17 fF of wire from inp to outn and from inn to outp beside
the capacitors, and the capacitors add 8.05 and 8.71 fF of wire to inp and
inn. The 3.6 fF between the inputs (5.92 against 9.49 fF) was there before.
The cell grows from 189.9 to 202.1 um in height.

======================== ====================================== ==========================================
failure                  cause                                  fix
======================== ====================================== ==========================================
trim code 29 at ss with  the lift near f3 had held the edge up, 5.0 um squares (53 fF), the smallest that
5.8 um squares (71 fF)   and 2 Cn on mid2 lowers f2, so the     brings the peak at tt to the prototype's;
                         held-code bandwidth fell 3.2 MHz at tt ss trims to code 28
peak 2.15 dB at 235 MHz  f3 4.2 % below the prototype at ss     open
at ss                    while f1 and f2 track, and Q2 now
                         near 1.8
======================== ====================================== ==========================================

p folds on a pcas level above vss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plain sources of sections 1 and 2 see a Vsd of vdd - y, and y is held
above vss. The fold diodes and section 3's sources used to sit on a pcas
taken from vdd, so their Vsd stayed fixed while the copies' Vsd followed
vdd. pcas is now the gate difference of a narrow nfet diode (1/2 um, 10 uA
PTAT) and a wide follower (80/0.5 um, 20 uA), 0.235 V at 27 C at every
corner and within 8 mV from 1.71 to 1.89 V. Every p copy and every fold diode
then sees the same change of Vsd with vdd. The fold cascodes are sized per
line. pbias1's is 10/0.15 um, so its diode sits near section 1's Vsd. pbias's
is 40/0.5 um, which places its diode between section 3's sources and
section 2's. The n mix diodes sit under a cascode on the bank's cascode
level, so mix and bank units keep the same Vsd. Fractional fold sinks (1.16
and 2 um) and the mix trim devices (4 and 11.5 um) put IBN and IBP of
sections 1 and 2 back within 0.2 % of their earlier values at tt, 27 C,
1.8 V and code 17. The four coded pcas units are gone, which saves about
70 uA.

A shared pbias cannot follow both section 2 and section 3. Section 3's
drain cascode needs its source about 0.25 V above d, and d reaches 1.03 V
at ff, 85 C, code 28, so its sources cannot sit at section 2's y (1.06 V
there).

Supply, ``line_supply.sp`` at tt, move from 1.71 to 1.89 V in percent:

====== ==== ====== ====== ====== ====== ====== ====== ===== =====
temp   code IBN1   IBP1   I1 s1  IBN2   IBP2   I1 s2  ID3   IO3
====== ==== ====== ====== ====== ====== ====== ====== ===== =====
-40    3    0.45   0.49   0.38   0.31   0.53   -0.03  0.32  0.39
-40    28   0.81   0.59   1.24   0.43   0.55   0.27   0.91  1.21
27     3    0.42   0.47   0.33   0.30   0.20   0.47   0.32  0.39
27     16   0.60   0.50   0.78   0.35   0.12   0.74   0.55  0.73
27     28   0.82   0.57   1.33   0.43   0.07   1.00   1.05  1.48
85     28   0.96   0.66   1.61   0.62   -0.06  1.84   1.39  1.96
====== ==== ====== ====== ====== ====== ====== ====== ===== =====

The block before this change read IBP1 1.3 to 1.7 %, IBP2 1.9 to 2.1 %, I1
-2.3 to +0.5 % and section 3 0.25 to 0.67 % at tt, 27 C. The 0.5 % goal is
still missed. What is left is the drift of the nbias lines themselves
(0.16 to 0.42 % at the fold units), section 1's sink, whose Vds is x1
(0.12 to 0.2 V, at or below Vdsat at ss), and section 3's sources, which
now follow vdd like section 2's copies.

Tracking, ``tracking.sp`` at tt, f2/f1 and f3/f1 normalised at code 14 and
27 C:

====== ============= ============= =============
temp   code 3        code 14       code 28
====== ============= ============= =============
-40    0.816/0.850   0.978/0.970   1.091/1.026
27     0.833/0.889   1.000/1.000   1.113/1.039
85     0.834/0.886   1.000/0.978   1.117/0.993
====== ============= ============= =============

The block before this change read 0.845/0.906 and 1.103/1.029 at 27 C. Section 2 still moves
x1.82 from code 3 to 28 (x1.81 before), against x1.36 for section 1 and
x1.59 for section 3. The replica does not fix this. It is set by the
sections, not by IBP: all three line currents grow about x2.2, and section
2's devices sit near weak inversion (gm/I 12 to 14), so f2 grows about as
I^0.75, while section 3's grow as I^0.58. Section 1's 44 fixed units keep
its line current to x1.49 on purpose. Q2 now rises with the code (1.58 to
1.75 against 1.66 to 1.73), because the old diode's coded Vsd had offset
part of it.

Sign-off benches with the final block (section 3 extracted):

========================== =============== =============== ===============
figure                     tt              ss              ff
========================== =============== =============== ===============
trim code                  17              27              9
bandwidth, held code (MHz) 262.8 to 266.5  259.3 to 263.6  265.5 to 267.5
ripple (trim bench)        0.96 dB         1.01 dB         1.28 dB
wake                       95.97 ns        107.97 ns       89.39 ns
bias core margin           51.9 deg        not run         not run
Q3, ring 2                 6.62, 6.32 dB   not run         not run
supply current             5.40 mA         not run         not run
========================== =============== =============== ===============

The ripple is worse than before at every corner (0.84, 0.85 and 1.22 dB).
The ac bench with 30 samples ran at tt on the first version of this block
(pcas 0.20 V, fold trims set at 1.71 V). It read 0.96 dB nominal and 0.59
to 1.78 dB over the samples, with 2 samples above 1.5 dB. It was not rerun
on the final block.

Attempts:

- pcas at vss: section 3's drain cascode fell into triode at ff, 85 C,
  code 28 (-57 mV). pcas was raised to about 0.2 V.
- Fold diodes held at each section's y by a cascode with its gate at vss:
  section 3's currents moved -1.1 % against +0.4 %. pcas now feeds the fold
  cascodes and section 3's alike.
- pcas from 2.5 and 5 uA: wake went from 98 to 127 ns at tt, because the
  follower gate charged slowly. The level now runs on 10 and 20 uA (96 ns).
- Fold trims set at 1.71 V missed the sections' tuning by 0.4 to 0.8 % at
  1.8 V. They are now set at 1.8 V.
- pcas 0.20 V with 1.8 V trims: section 3 ran 1.4 % high and ff ripple
  read 1.57 dB. pcas went to 0.235 V (1.28 dB). Section 3's output source
  keeps 51 mV over Vdsat at ss, -40 C, 1.71 V, code 28, the same as the
  lowest margin of the block before this change.
- Longer sink cascodes (8/1 um) and bank cascodes (160/1 um) cut the line
  drift at code 28 from 0.42 to 0.30 %. They shifted the static currents,
  so they were not kept.

Filter with the neutralised section 3 and the pcas level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the CI run on a5a3b4b (``.ci/run`` on a clean
clone), which holds both changes above: section 3's input neutralised by
53 fF on each side, and the p folds on the 0.235 V pcas level. Section 3 is
extracted. ``signoff run signoff/pomelo.toml`` ends SIGNOFF OPEN with 17 of
18 rows met and hd3 open, and section 3 alone ends SIGNOFF PASS.

========================== =============== =============== ===============
figure                     tt              ss              ff
========================== =============== =============== ===============
trim code                  17              28              9
bandwidth, held code (MHz) 260.8 to 264.0  260.7 to 264.6  262.5 to 265.3
ripple, 1 to 200 MHz       0.67 dB         1.24 dB         1.31 dB
peak to 264 MHz            0.44 dB         2.53 dB         0.62 dB
passband gain              -5.30 dB        -6.15 dB        -6.07 dB
attenuation at 528 MHz     56.4 dB         56.1 dB         55.7 dB
rejection at 528 MHz       56.9 dB         56.8 dB         56.0 dB
HD3, 80 MHz                -34.4 dBc       -38.4 dBc       -37.9 dBc
wake                       95.97 ns        107.97 ns       89.83 ns
section 3 inner margin     8.18 deg        8.48 deg        8.60 deg
ring margin, smaller       5.93 dB         5.90 dB         6.04 dB
bias core margin           51.9 deg        54.6 deg        52.4 deg
========================== =============== =============== ===============

The supply current reads 5.40 mA at tt, the power-down current 0.039 uA at
ff and the noise 1062.9 uV at tt. The ripple at ss and ff rose against the
block before the pcas level (0.85 and 1.22 dB on e732d35) and stays inside
the row.

Sections against the plan
^^^^^^^^^^^^^^^^^^^^^^^^^

Each section is fitted inside the trimmed filter by the ac bench
(``benches/include/section_fits.inc``): f0 and Q of sections 1 and 2 from
their own responses, and f0, Q and the zero of section 3 from its own. The
plan places them at 100.5 MHz and 0.68, 194.8 MHz and 1.81, and 256.5 MHz
and 6.51.

====== ============== ============== ============== ==========================
corner f1 / Q1        f2 / Q2        f3 / Q3        gain of 1, 2, 3
====== ============== ============== ============== ==========================
tt     99.22 / 0.679  191.46 / 1.778 255.74 / 6.69  -4.10, -1.08, -0.15 dB
ss     99.88 / 0.693  199.45 / 1.777 247.95 / 6.54  -5.21, -0.80, -0.17 dB
ff     106.00 / 0.651 184.41 / 1.741 261.60 / 6.35  -4.50, -1.45, -0.14 dB
====== ============== ============== ============== ==========================

At tt every section sits within 1.7 % of its f0 and 2.8 % of its Q. Over
process section 2 moves against the others: it sits 2.4 % high at ss and
5.3 % low at ff, while section 3 sits 3.3 % low at ss and 2.0 % high at ff.
The trim holds the bandwidth, so the sections' spread shows in the shape.
At ss the low f3 and the high f2 lift the response 2.53 dB above its 10 MHz
level near the edge, and at ff the low f2 leaves the ripple at 1.31 dB.
This is the tracking item of the pending list seen over process: section
2's devices run near weak inversion, so its f0 follows the process and the
code more strongly than the others'. Section 1 costs most of the gain
(gain1), section 3 almost none.

HD3 shares and trough margins
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The hd3 bench of the same run, each share at the filter output and each
margin Vds - Vdsat at the trough from the device's own vdsat:

============================== ========= ========= =========
figure                         tt        ss        ff
============================== ========= ========= =========
HD3                            -34.4 dBc -38.4 dBc -37.9 dBc
share, section 1               -46.1 dBc -38.5 dBc -48.3 dBc
share, section 2               -36.3 dBc -38.6 dBc -40.4 dBc
share, section 3               -67.9 dBc -54.9 dBc -71.8 dBc
margin, section 1 sink         -17 mV    -40 mV    17 mV
margin, section 1 source       415 mV    262 mV    575 mV
margin, section 2 sink         153 mV    215 mV    97 mV
margin, section 2 source       290 mV    39 mV     556 mV
margin, section 3 M1           207 mV    120 mV    313 mV
margin, section 3 M2           376 mV    541 mV    219 mV
margin, section 3 source       161 mV    52 mV     280 mV
margin, section 3 cascode      629 mV    572 mV    709 mV
============================== ========= ========= =========

Section 2 sets the row at tt and ff. At ss section 1's sink sits 40 mV
inside triode at the trough and its share rises to that of section 2, so
the ss figure is not a margin. Section 1's sink also sits 17 mV inside
triode at tt. The row stays open with the attempts recorded above.

Mismatch
^^^^^^^^

Over the 30 fixed-seed samples at tt, each trimmed on its own, the ripple
reads 0.488 to 1.219 dB (sample 25 the worst) and Q3 6.608 to 6.715. The
codes fall on 16 (4 samples), 17 (15), 18 (9) and 19 (2). The sections'
fitted f0 spread with a sigma of 2.2 % for f1, 0.96 % for f2 and 0.87 % for
f3, so section 1 carries the largest error. Its lines mirror from the
nbias1 diode, which is one unit. A diode of several units was not tried.

Noise shares
^^^^^^^^^^^^

``benches/design/noise_shares.py`` reran the run's noise deck at tt with
ngspice's per-device summary and grouped each device's share of the output
noise power. It reads 1062.9 uV in all, 0.1 % of it outside the
transistors.

========================= ======= ==========
group                     share   input, rms
========================= ======= ==========
section 2 sink            28.3 %  565.4 uV
section 3 follower        25.3 %  535.0 uV
section 2 follower        15.4 %  416.7 uV
section 2 feedback        8.5 %   309.5 uV
section 3 sources         5.9 %   258.1 uV
section 2 source          4.2 %   217.2 uV
section 1 feedback        3.2 %   190.0 uV
section 1 source          2.3 %   159.6 uV
section 3 feedback        1.9 %   145.4 uV
section 1 sink            1.8 %   141.4 uV
section 1 follower        1.4 %   124.2 uV
section 3 switches        0.6 %   85.0 uV
section 3 cascodes        0.6 %   81.1 uV
section 2 switch          0.5 %   71.4 uV
others                    0.2 %   below 60 uV each
========================= ======= ==========

Section 2's sink and section 3's follower give more than half the noise
power, and section 2 as a whole 57 %. The bias block's share is nil, since
its lines reach both halves alike and their noise stays common mode. The
sinks' and followers' gm/I were not read in this run.

HD3 at 250 MHz
^^^^^^^^^^^^^^

``signoff sim benches/design/pomelo_design.toml hd3_250 -j 3`` on c1aa5ae
(the cells of a5a3b4b), section 3 extracted, 500 mVpp at 250 MHz:

====== ===== ============== ============= ================
corner code  fundamental    HD3           section 3 share
====== ===== ============== ============= ================
tt     17    95.0 mV        -41.4 dBc     -41.4 dBc
ss     28    76.2 mV        -42.0 dBc     -42.0 dBc
ff     9     96.9 mV        -43.9 dBc     -43.9 dBc
====== ===== ============== ============= ================

Sections 1 and 2 give -96.7 dBc or less at the output. Against a7a8908 the
figure moved by -0.5, -0.4 and +0.8 dB, so the neutralisers and the pcas
level leave section 3's own distortion near f3 as it was.

Design failures of this cut
^^^^^^^^^^^^^^^^^^^^^^^^^^^

================================ ======================================= =========================================
failure                          cause                                   fix
================================ ======================================= =========================================
trim code 29 at ss with 71 fF    2 Cn on mid2 lowers f2, and the held    53 fF neutralisers; ss trims to code 28
neutralisers                     bandwidth fell 3.2 MHz at tt
section 3 drain cascode in       pcas at vss leaves no Vds at ff, 85 C,  pcas raised above vss
triode at ff                     code 28 (-57 mV)
wake 127 ns                      pcas level fed from 2.5 and 5 uA        level fed from 10 and 20 uA (96 ns)
                                 charged its follower gate slowly
sections off tune by 0.4 to      fold trims set at 1.71 V                trims set at 1.8 V
0.8 % at 1.8 V
ripple 1.57 dB at ff             pcas at 0.20 V ran section 3 1.4 %      pcas at 0.235 V (1.31 dB in the CI run)
                                 high
peak 2.53 dB at ss               section 3 3.3 % low and section 2       open (passband_edge)
                                 2.4 % high at ss
================================ ======================================= =========================================

Section 3 drawn as a mirrored cell
----------------------------------

The layout script (``layout/pomelo_sect3.py``) draws one half of section 3
as a cell and places it twice, the second copy mirrored about the cell's
vertical axis, so every wire and coupling of one half has its twin. The cell
measures 124.5 by 293.9 um (36,594 um2), against 161 by 202 um (32,534 um2)
before.

Placement
~~~~~~~~~

================== ==========================================================
group              placement
================== ==========================================================
M1                 four tubs of 20 um (four fingers of 5/0.35 um each) in a
                   2 by 2 block, p n over n p, each an isolated p-well over
                   deep n-well with its body on its own half's output
M2, output sources two rows each, own half's block over the other half's,
                   reversed in the mirror, with a dummy finger at both ends
                   of every block
drain sources      one row a half, with dummies at both row ends
C1, C2             one MIM array of 5.4 um units, C1 in the first row next
                   to the axis, C2 around it, a ring of dummy units round the
                   array, both halves in the mirrored pattern
neutralisers       one beside each half's input trunk, mirrored
================== ==========================================================

A single row of tubs in p n n p order maps p onto p under a mirror about
the axis, so the mirrored cell reads p n p n in one row. The halves share a
centroid and swap in the mirror only with the tubs in two rows, so M1 is a
2 by 2 block, which reads p n n p row by row. The tubs stay 6.4 um apart,
which the deep n-well spacing needs. Blocks on the far side of the axis
reach their half on metal 4. The two halves' crossings run as a twisted
pair that swaps levels at the axis, and they cross between the tubs, where
nothing lies under them. Half n dips to metal 3 for a few um there, the
only part of the cell that is not a mirror image.

The schematic follows the drawing: M1 is eight fingers of 5/0.35 um
(40 um as before), each half holds 24 row-end dummies in four small
subcircuits (one instance per dummy, every pin on the block's end net), C1
is 4 units and C2 94 units. The sign-off LVS drops shorted dummies on both
sides, so it passes without counting them. The clamps (xclampd, xclampm and
xclampo) have no dummies of their own. xclampo ends the n row after M2's
dummy, and the other two sit inside the drain row, whose ends have dummies.

Wires
~~~~~

Each wire is sized from its current at the trimmed code, taken from an
operating point of the schematic at tt and ff (the extraction holds
capacitance only, so the currents are the same). A half carries
1.016 mA (tt) and 1.032 mA (ff) through M2 and 0.968 and 0.982 mA through
the output stack, and 0.049 mA through the drain stack. Sheet resistance is
the kit's (0.125 ohm per square on metal 1 and 2, 0.047 on metal 3 and 4).
Each drop puts the whole current at the far end, and each trunk's cut
figure puts the whole trunk current through one landing, so both are upper
bounds. The limits are 1 mA/um on metal 1 and 2 and half of each cut's
rating (mcon 0.18 mA, via1 0.145 mA, via2 and via3 0.24 mA).

======================= ============ ============ ====== ===== ====== ================ ====== =======
wire                    net          I tt/ff (mA) layer  w um  mA/um  cuts, mA a cut   l um   drop mV
======================= ============ ============ ====== ===== ====== ================ ====== =======
output switch strip     vdd          0.048/0.049  met1   0.26  0.19   3 via1, 0.016    13     0.31
output source strip     railoutput   0.048/0.049  met1   0.26  0.19   3 via1, 0.016    13     0.31
output cascode strip    middleo      0.032/0.033  met1   0.26  0.13   3 via1, 0.011    13     0.20
M2 drain strip          o            0.508/0.516  met1   0.65  0.79   6 via1, 0.086    9      0.89
M2 source strip         vss          0.254/0.258  met1   0.65  0.40   6 via1, 0.043    9      0.45
switch row bus          vdd          0.484/0.491  met2   1.0   0.49   6 via2, 0.082    56.2   3.45
source row bus          railoutput   0.484/0.491  met2   1.0   0.49   6 via2, 0.082    46.1   2.83
cascode row bus         middleo      0.484/0.491  met2   1.0   0.49   6 via2, 0.082    40.9   2.51
output row bus          o            0.508/0.516  met2   1.0   0.52   6 via2, 0.086    38.9   2.51
M2 row bus              vss          0.508/0.516  met2   1.0   0.52   6 via2, 0.086    53.2   3.43
supply trunk, one side  vdd          1.016/1.032  met3   2.4   0.43   12 via2, 0.086   179    3.62
supply trunk, one side  vss          1.016/1.032  met3   2.4   0.43   12 via2, 0.086   92     1.87
output trunk            o            0.557/0.565  met3   1.2   0.47   6 via2, 0.094    148    3.26
source trunks           middleo,     0.484/0.491  met3   1.2   0.41   6 via2, 0.082    162    3.1
                        railoutput
crossing wires          o, middleo,  0.516        met4   1.2   0.43   9 via3, 0.057    95     1.8
                        railoutput
drain stack lines       railsource,  0.049        met2   0.4   0.12   1 via1, 0.049    40     0.62
                        middled, d
======================= ============ ============ ====== ===== ====== ================ ====== =======

Every wire stays at 0.79 mA/um or less and every cut at or below half its
rating. vdd and vss are pinned on both sides of the axis, so each half
draws its supply from its own trunk. The supplies run as 2.4 um metal 3
trunks. Metal 4 holds the array's top plates and the crossing wires, and
metal 5 carries no strap. About 1 mA at 256 MHz flows in the C2 wiring on
metal 4 of 1.2 um or more; it is not tabled, since the kit's limits are
for a DC average.

Section 3 alone
~~~~~~~~~~~~~~~

``signoff run signoff/pomelo_sect3.toml -j 3`` on 891bd23 ends SIGNOFF PASS:
DRC in the kit's KLayout deck and in Magic, LVS with netgen, extraction,
five rows and both layout faults.

========================= ============== ============== ==============
figure                    tt             ss             ff
========================= ============== ============== ==============
code of its own search    17             28             9
f3                        258.25 MHz     252.56 MHz     260.20 MHz
Q                         6.61           6.26           6.12
inner phase margin        8.46 deg       8.90 deg       9.27 deg
conversion at 256 MHz     58.4 dB        58.3 dB        58.8 dB
========================= ============== ============== ==============

The cell before the redraw read Q 6.69, 6.32 and 6.19 and a conversion of
45.0, 46.5 and 45.6 dB (the same bench on a clone of 15f61b0 with the
conversion printed). Over the 30 fixed-seed mismatch samples at tt, each
trimmed on its own, Q reads 6.546 to 6.633, the inner margin 8.39 to
8.50 degrees and the code 15 to 19. The conversion over the same samples
reads 23.4 to 58.9 dB: the devices' random mismatch outweighs what the
drawing leaves, so the conversion row holds the drawn cell at its nominal
devices only. The cell before read 18.7 to 52.0 dB over its samples.

The crossed-gate fault, rebased on the new script, puts the upper row's M2
block of each half on the other half's gate, and LVS catches it (8 nfet
groups in the layout against 6). The C1 detour fault runs half p's C1 line
about 45 um out and back on metal 4 over its tub, which adds 2.35 fF to dp.
DRC and LVS stay clean, and the conversion falls to 40.8, 40.7 and 41.2 dB
at tt, ss and ff, so the conversion row catches it. Q moves by 0.03 only.

Whole filter on the new extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/pomelo.toml -j 5`` on 891bd23 ends SIGNOFF OPEN with
17 of 18 rows met and hd3 open, as before. Against the CI run on a5a3b4b:

========================== =============== =============== ===============
figure                     tt              ss              ff
========================== =============== =============== ===============
trim code                  17 (17)         27 (28)         9 (9)
bandwidth, held code (MHz) 261.6 to 264.9  259.8 to 264.0  261.7 to 264.5
ripple, 1 to 200 MHz       0.85 (0.67) dB  0.77 (1.24) dB  1.36 (1.31) dB
peak to 264 MHz            0.44 (0.44) dB  1.66 (2.53) dB  0.71 (0.62) dB
f3 / Q3 in the filter      258.0 / 6.62    249.2 / 6.50    261.4 / 6.26
HD3, 80 MHz                -34.9 dBc       -37.9 dBc       -37.8 dBc
passband gain              -5.30 dB        -6.07 dB        -6.07 dB
section 3 inner margin     8.66 deg        8.85 deg        9.22 deg
wake                       92.2 ns         106.0 ns        88.6 ns
========================== =============== =============== ===============

The figures in parentheses are the CI run on a5a3b4b. The ripple over the
30 mismatch samples reads 0.487 to 1.404 dB (1.219 dB before) and Q3 6.510
to 6.651, so the row keeps 0.1 dB. f3 sits 0.9 % higher at tt, which lifts
the nominal ripple there, and at ss the slow corner gains a code (27) and
its edge peak falls. The supply current reads 5.40 mA, the power-down
current 0.040 uA and the noise 1061.0 uV at tt.

With C2 at 88 units (C1 at 4) section 3 alone read Q 6.54, 6.15 and 6.07
at codes 15, 25 and 8, centred on its own, but f3 moved about 5 % above f1
and f2 in the filter and the ripple at tt read 1.70 dB, 2.10 dB over the
mismatch run. C2 at 94 units brings f3 back to its former codes. A fifth C1
unit would take Q at ff below 5.86.

Design failures met in the redraw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=================================== ======================================== ==========================================
failure                             cause                                    fix
=================================== ======================================== ==========================================
C2 array left off o (LVS, and a     the metal 4 line to the o trunk did not  the line spans the trunk and the strap
KLayout via enclosure error)        cover the trunk, so its via3 had no
                                    metal above
licon.8a in Magic on the dummy      the poly overlapped the contact by       the poly head extends 0.08 um past the
gates (128 places)                  0.05 um on the 0.15 and 0.18 um dummies  contact on both sides
npc.2 in KLayout on the 0.15 um     the dummy contact's npc sat 0.18 um from the two shapes merged
dummies                             the gate strap's npc
conversion 40.3 dB with straight    crossing wires of different nets coupled twisted pairs swapping level at the axis
crossing wires                      across the halves (inn to outp 11.4 fF,  (51.6 dB), then the crossings moved
                                    inp to outn 5.5 fF)                      between the tubs (59.7 dB)
Q 6.11 at code 21 after the redraw  more wire on d (about 95 fF with M2's    C1 4 units, C2 88, then 94 units
                                    gate) and on o (about 410 fF)
ripple 1.70 dB at tt with C2 at 88  f3 about 5 % above f1 and f2 in the      C2 at 94 units (0.85 dB)
                                    filter
crossed-gate patch crashed the      a gate trunk with no wires raised an     the script accepts a trunk with no wires
build before LVS                    error in the script
M2 drain strips at 0.54 mA on       the 0.29 um source-drain pitch of the    0.8 um source-drain spacing, 0.65 um
0.26 um of metal 1, one via         kit's minimum                            strips, six via1 a strip
1 mA of one half's supply across    vdd pinned on one side only              vdd and vss pinned on both sides
the axis on 1 um buses
=================================== ======================================== ==========================================

Model over temperature and supply
---------------------------------

The model takes temperature and supply as real inputs. Its parameter runs
fit each section's f0, Q, zero and gain at codes 3, 16 and 28 at five
conditions: 27 C and 1.8 V, -40 and 85 C at 1.8 V, and 1.71 and 1.89 V at
27 C. Two decks (over temperature and over supply) and the wake and tone
deck run side by side, one ngspice thread each, in 110 to 152 s a corner.
The model adds the temperature and supply parabolas through these fits and
follows a parabola across the codes in ln((k0 + code) iref / Iptat(T)),
which removes the kink of the former two-piece exponent at code 16 and
lets a PTAT reference at chip level move the model. The PTAT law is typed
once, in the model's ptat_current(), and its value is read from the
fixture's reference. Each section fit prints its error and fails above
2 %. The largest read is 1.50 % (ff, section 2, -40 C, code 28).

The agreement row now reads only points that enter no fit: the held code at
the four crossings of 1.71 and 1.89 V with -40 and 85 C, and codes 0, 9,
25 and 31 at 27 C and 1.8 V. Bandwidth in MHz, transistors against the
model (``signoff sim signoff/pomelo.toml model --corner C`` on 764db01 at
tt and ff and on 09c3982 at ss, the cells of 891bd23, and repeated in the CI
run on 237c6ea):

=========== ========================= ========================= =========================
point       tt                        ss                        ff
=========== ========================= ========================= =========================
cold, low   261.612 / 262.338, 0.28 % 259.750 / 260.629, 0.34 % 263.328 / 264.108, 0.30 %
cold, high  263.045 / 263.895, 0.32 % 261.592 / 262.399, 0.31 % 264.457 / 265.604, 0.43 %
hot, low    263.191 / 263.986, 0.30 % 261.939 / 262.979, 0.40 % 261.653 / 262.064, 0.16 %
hot, high   264.908 / 265.512, 0.23 % 264.014 / 264.749, 0.28 % 263.784 / 263.681, 0.04 %
code 0      174.613 / 175.363, 0.43 % 150.410 / 150.949, 0.36 % 203.650 / 204.538, 0.44 %
code 9      225.753 / 226.419, 0.30 % 194.612 / 195.291, 0.35 % 263.791 / 264.261, 0.18 %
code 25     296.773 / 297.464, 0.23 % 256.282 / 257.120, 0.33 % 346.812 / 347.177, 0.11 %
code 31     319.320 / 319.955, 0.20 % 275.813 / 276.712, 0.33 % 372.943 / 373.178, 0.06 %
worst       0.43 % (held code 17)     0.40 % (held code 27)     0.44 % (held code 9)
=========== ========================= ========================= =========================

The chip-level bench (model/pomelo_chip_tb.sv) drives the model from a
PTAT reference that follows its temperature input and holds code 17 within
0.23 to 0.32 % of the tt transistors at the four crossings, whose figures
it types in from the tt run on 764db01. It runs in Icarus and in Verilator.

The model's pins no longer stop a simulation. The code is not read while
pd is high, an unknown pd or an unknown code while active holds the filter
powered down, and a reference at zero or not a number gives the power-down
output until it returns, each with one warning. The self-checking bench
covers each case. The four-state cases run in Icarus only, since Verilator
is two-state, and the comparison of the two simulators leaves them out.

The distortion and the wake of the model are as before: the cubic is fitted
at 80 MHz at code 16 and referred to each section's input, and the wake is
the common mode's settling rule, now read at code 16 (wake_ns 94.1 ns at
tt against 84.9 ns when it ran at code 28). A first fit of each section's
cubic in its M2 current on tones from 10 to 264 MHz at two amplitudes read
the model's HD3 at 250 MHz within 0.7 to 2.3 dB of the transistors, but at
80 MHz it missed by 3.1, 4.7 and 6.8 dB at tt, ss and ff (each section's
fit error 47 to 82 % rms, and section 2's harmonic grows faster than a
cubic), and its bench took 6.5 to 7.4 minutes a corner on three threads.
It was not kept in this cut.

========================================= ========================================= =========================================
failure                                   cause                                     fix
========================================= ========================================= =========================================
Icarus refused the bench's list of        Icarus takes no unpacked array as a       a local array in the initial block
off-fit codes                             localparam
Icarus refused a task with a ref port     Icarus has no ref ports, and Verilator    the span hold written inline in apply_bias
                                          then flagged unused inout flags
chip bench stopped on iref at 0 A         the reference followed the temperature    inputs change only on the tester's
                                          in an always block that raced the         half-step tick
                                          model's step at 1 ns
search bracket left no room at ss         code 0 reads 150.41 MHz at ss, just       the bracket starts at 100 MHz
                                          above the 150 MHz bracket
typical test's trim moved a code          the smooth code law put the drop at code  expectations recomputed from an exact
                                          15 at 3.53 dB against 3.36 dB             evaluation written apart from the model
Verilator read $isunknown of 1'bx as true Verilator is two-state                    four-state cases detected by driving the
                                                                                    code pins, and run in Icarus only
========================================= ========================================= =========================================

Held code at the supply and temperature crossings
-------------------------------------------------

The ripple row is taken at -40, 27 and 85 C and at 1.71 and 1.89 V at each
process, with the code found at 27 C and 1.8 V held. The bench reference
now delivers exactly 50 uA x T/300.15 K at the pin. Its former 1 Mohm shunt
from the 1.8 V reference supply added about 1.1 uA at 27 C (the pin sits
near 0.70 V at tt), so every search landed one code low; figures earlier in
these notes were taken with that reference.

The fault
~~~~~~~~~

The cells of c71cdb1 with the exact reference (``signoff sim`` of the ac
bench at the eighteen conditions, section 3 extracted) trim to codes 18, 28
and 10 at tt, ss and ff and miss the row at five conditions:

=========== ====== ============== ============== ==============
process     code   -40 C          27 C           85 C
=========== ====== ============== ============== ==============
tt          18     0.77 / 0.67    0.86 / 0.85    0.65 / 0.60
ss          28     0.75 / 0.84    1.24 / 1.07    2.30 / 2.02
ff          10     1.55 / 1.50    1.68 / 1.64    1.17 / 1.15
=========== ====== ============== ============== ==============

Each entry is the ripple in dB at 1.71 / 1.89 V. The 10 MHz gain fell to
-7.92 dB at ss, 85 C, 1.71 V.

Causes
~~~~~~

Operating points of the whole filter at each condition with the code held
(a copy of the cells run by hand with device reads, not in the tree) show
four causes:

- Section 1's sink sat in triode. x sat at 0.12 to 0.25 V, and its
  conductance reached gm1/1.6 at ss, 85 C, where the 10 MHz gain of section
  1 alone fell to -6.3 dB. A loss term at x raises the section's effective
  f0 and it does so by a different amount at each process, so section 1 ran
  5 % fast at ss and hot. Section 1's M2 at l=0.15 added a gm/gds of 5.4 at
  ff against 11 at ss.
- Section 1's follower (20/0.15 at about 160 uA) sat in weak inversion at
  ff and in moderate inversion at ss: its gm/I fell by 1.64 times from -40
  to 85 C at ff and by 1.38 times at ss. f1 against f3 moved by -8 % over
  temperature at ff and by +5.5 % at ss, a drift that one line slope cannot
  cancel.
- Section 2 followed the code faster than section 3 (2.0 against 1.6 % of
  f0 a code at tt), and it shared section 3's line. The slow corner trims 11
  codes above tt and the fast corner 8 below, so f2 against f3 spread 13 %
  over process.
- Section 2's sink drain sat at x (0.44 V at -40 C, 0.36 V at 85 C) while its
  line's diode sat under its cascode (0.25 to 0.39 V), so IBN against IBP
  moved about 10 % over temperature and m, and with it Q2, 15 %.

The change
~~~~~~~~~~

================================ ==============================================
part                             change
================================ ==============================================
bias lines                       sections 1 and 2 share nbias1 and pbias1 (36
                                 fixed DAC units, 24 PTAT and 6 CTAT shares, an
                                 eight-unit diode of the 16/0.5 sink unit);
                                 section 3 has nbias and pbias alone, with
                                 six 4/1 diode units and 4/1 fold sinks
ncaslow                          a new level from 32 PTAT units on its own rail
                                 holds the drains of nbias1's diode, its folds
                                 and section 2's sinks at one Vds, about 0.1 V
section 1                        follower 80/0.15 below threshold at every
                                 corner (gm/I 15 to 20 /V), sink units 16/0.5,
                                 source units 20/0.5, C1 5.8 pF and C2 4.7 pF;
                                 M2 stays 30/0.15
section 2                        sink of 33 units of 16/0.5 cascoded on ncaslow,
                                 21 source units of 20/0.5, C1 2.5 pF and
                                 C2 3.5 pF
section 3                        unchanged, drawn and extracted as before
================================ ==============================================

Whole filter (``signoff sim`` on the cells of 0a475ae: trim, ac, tone, hd3,
wake, supply, loop, noise and model at tt, ss and ff, section 3 extracted).
Codes are 15, 27 and 7. Ripple in dB at 1.71 / 1.89 V with the code held:

=========== ====== ============== ============== ==============
process     code   -40 C          27 C           85 C
=========== ====== ============== ============== ==============
tt          15     0.70 / 0.67    0.86 / 0.67    0.84 / 0.66
ss          27     0.77 / 0.78    0.77 / 0.70    0.94 / 0.93
ff          7      0.98 / 1.21    0.77 / 0.60    0.93 / 0.72
=========== ====== ============== ============== ==============

=========================== ============ ============ ============
figure                      tt           ss           ff
=========================== ============ ============ ============
bandwidth at the crossings  256.4-267.1  256.7-265.8  260.5-269.9
passband gain at 10 MHz     -3.82 dB     -3.21 dB     -4.95 dB
peak to 264 MHz             0.61 dB      0.51 dB      1.10 dB
f1 / Q1                     98.1 / 0.681 95.4 / 0.696 103.1 / 0.654
f2 / Q2                     195.9 / 1.78 193.3 / 1.82 201.5 / 1.68
f3 / Q3                     256.1 / 6.52 250.1 / 6.11 260.9 / 6.46
HD3, 80 MHz                 -29.9 dBc    -30.5 dBc    -35.1 dBc
share of section 1          -34.8 dBc    -31.4 dBc    -36.7 dBc
share of section 2          -36.3 dBc    -37.3 dBc    -48.0 dBc
share of section 3          -52.7 dBc    -39.2 dBc    -59.5 dBc
wake                        118.3 ns     128.2 ns     112.3 ns
supply current              5.69 mA
ring margin, smaller        5.79 dB      5.60 dB      6.07 dB
section 3 inner margin      8.70 deg     9.41 deg     8.74 deg
input noise (estimate)      1111.7 uV
model error, worst point    0.46 %       0.51 %       0.52 %
=========================== ============ ============ ============

The input noise is integrated on a linear grid that ends at 264 MHz
(``signoff sim`` of the noise bench alone at tt on the same cells).

The peak to 264 MHz reaches 2.18 dB at ff, -40 C, 1.71 V, where f1 runs
5 % fast against f3. Section 1's m is 0.57 at tt, so it is stable
unconditionally, and section 2's is 1.93. Over the 30 fixed-seed
mismatch samples at tt, each trimmed on its own, the ripple reads 0.58 to
1.42 dB (``signoff sim`` ac, tt, 30 samples, on 0a475ae). Sample 10
alone passes 1 dB: f1 and f2 both sit 4 to 6 % low against f3 and Q2 high,
which is the signature of the shared p fold (IBP against IBN lifted into
both sections' I1). A second set of 30 samples with seed 2 (``signoff
sim`` ac, tt, ``--seed 2``, on 0a475ae) reads 0.62 to 1.12 dB.

``make crossings`` on the cells of 0a475ae (section 3 extracted, the trim,
ac, loop and wake benches, 12 minutes on eight cores):

============== ===== ======== ======== ============ ============ ============ ======= =======
crossing       code  bw MHz   ripple   f1 / Q1      f2 / Q2      f3 / Q3      ring 2  wake
============== ===== ======== ======== ============ ============ ============ ======= =======
slow_cold      27    256.8    0.77     95.4/0.696   193.3/1.82   250.1/6.11   5.60    128.2
fast_hot_low   7     267.0    0.93     100.8/0.659  200.5/1.64   258.6/6.44   6.23    116.4
slow_low_cap   12    263.3    0.67     101.6/0.700  197.9/1.66   254.1/6.19   6.42    116.8
fast_high_cap  19    265.5    0.99     96.7/0.649   195.9/1.88   260.0/6.61   5.28    119.5
============== ===== ======== ======== ============ ============ ============ ======= =======

Section 3's inner margin reads 8.6 to 9.4 degrees and the bias core's 51.3
to 54.9 degrees there.

HD3 is the price of the change. The followers and sinks that track over
process sit at a higher gm/I, and the filter loses 1.5 to 4 dB less, so
sections 2 and 3 see a larger signal. Against c71cdb1 (-34.9, -37.9 and
-37.8 dBc) the row moves 5 to 7 dB further from its limit at tt and ss.

Attempts on the way
~~~~~~~~~~~~~~~~~~~

Each was run on a copy of the cells at the eighteen conditions with the
production search (ac) or at fixed codes, by hand, and the kept ones with
``signoff sim``:

- Section 1's M2 at 120/0.18 (gm/gds near 20) with the 80/0.15 follower,
  and section 2 on nbias1 with one-unit line diodes: every crossing met
  (1.28 dB at most) and the mismatch run 0.54 to 1.29 dB, but HD3 read
  -25.3, -21.3 and -28.9 dBc and the wake 142 ns at ss. Not kept.
- Section 1 dense again (follower 20/0.15, M2 30/0.15 or 45/0.18) on the
  new lines: HD3 -33.1 and -36.4 dBc at tt and ss, but f1 against f3 moved
  +9.5 % at ss and -9.3 % at ff over temperature, and the ripple reached
  2.1 dB at ff, -40 C. Not kept.
- Section 2 with a 10/0.2 follower and a 480/0.2 M2 (m near 3): Q2 spread
  from 1.64 at ff to 2.03 at ss. Not kept.
- Separate p folds for sections 1 and 2, twelve nbias1 diode units, or
  twelve nbias fold units: the spread of f1 against f3 over mismatch stayed
  at 1.5 to 1.6 % (sigma). Not kept.

Design failures met
~~~~~~~~~~~~~~~~~~~

================================= ======================================== ==========================================
failure                           cause                                    fix
================================= ======================================== ==========================================
ripple 2.35 dB over mismatch      sections 1 and 2 moved to nbias1 as one  eight nbias1 diode units, shares doubled,
(3 of 30 over)                    block against section 3's line, each     nbias diode and folds of long 4/1 units
                                  line from a one-unit diode               (1.42 dB at most)
HD3 -21.3 dBc at ss               M2 of section 1 at 120/0.18 and the      M2 back to 30/0.15 (-30.5 dBc)
                                  follower at 80 um both at high gm/I
wake 142 ns at ss                 ncaslow from 10 uA on the ncas rail,     33 uA on a rail of its own, 4/1 units
                                  nbias diode of slow 4/2 units            (128 ns)
model fit of section 2 2.07 % at  section 2's smaller capacitors (2.2 and  33 sink and 21 source units, C1 2.5 and
ff, -40 C, code 28                3.2 pF) let section 3's input load show  C2 3.5 pF (1.97 %); a 0.15 um sink
                                                                           cascode left it at 2.00 %
slow corner trimmed to code 29    section 3's line lost current with the   nbias mix of 2.75 units
                                  long diode units
================================= ======================================== ==========================================
