Pomelo design review
====================

The findings come from the Pomelo design review, which read the plan against
the specification with concrete failing cases, then read the first cut's
runs at ss, tt and ff, and then read the drawn filter and its model. This
table keeps every finding, the fix taken into the
design and what now covers it. A finding marked open has no row, test or run
that shows it closed yet, and its row stands in ``signoff/pending``. Figures
of the first two tables are from the sign-off run on commit fcd02aa, and
those of the drawn filter from the runs named in the design notes.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the conductance gd at node d, Q3 is at most 0.5 sqrt(gm2/gd), 2.2 to 3.5 with plain devices, so the bandwidth falls to about 216 MHz.
     - high
     - M4 cascoded, M1 long, gm2/gd of 500 or more
     - rows q3_section and stability_highq, met at every corner with section 3 extracted
   * - R2
     - At ss, 1.71 V, -40 C section 3's input reaches 1.35 to 1.47 V and d - o is 0.06 to 0.19 V against the 0.24 V M1 needs.
     - high
     - level plan sized as one set at ss, denser followers in sections 2 and 3
     - hd3 bench headroom figures at every corner; section 3's M1 keeps 0.15 V at the ss peak
   * - R3
     - Section shares of HD3 referred to the input sum to -32 to -37 dBc at the output.
     - high
     - output-referred shares of -47, -53 and -53 dBc
     - row hd3 at every corner (open)
   * - R4
     - At the linearity's inversion level bandwidth goes as I^0.51, so the DAC spans -16 to +14 % and the search rails at ss.
     - high
     - exponent measured first, K0 and groups set from it, last step compares c and c+1, warning on a rail
     - row trim_code, met (codes 9, 16 and 25); exponent 0.61 in the design notes
   * - R5
     - At PTAT current f0 rises about 5 % at -40 C and m drifts 5 to 11 %.
     - high
     - gm swept over temperature first, each line shaped with its own slope
     - rows bandwidth and ripple, met at every corner
   * - R6
     - Branches cut by one leaky device leak up to 3 uA at ff, 85 C.
     - high
     - a switch at the vdd end of every branch, stacked with an off device
     - row powerdown_current, met (0.030 uA at ff, 85 C)
   * - R7
     - A differential break reads the square root of the ring gain and halves the margin in dB.
     - medium
     - one cross-connection broken and loaded by its gate
     - row stability_folded; test case ``ring_ideal``
   * - R8
     - M1 carries IBN - IBP, so 2 % of ratio error moves Q2 by 2.8 to 7.6 %.
     - medium
     - matched mirrors, IBN/I1 lowered to 2.6 in section 2
     - row ripple, met; row ripple_mismatch open (4 of 30 samples above 1.5 dB, three attempts in the design notes)
   * - R9
     - A long-channel sink puts 15 pF on nbias, which takes 92 ns to charge.
     - medium
     - at most 10 pF a line, charged by 0.15 mA or more
     - row wake, met at every corner (100 to 113 ns)
   * - R10
     - The noise estimate left out the lift of later sections and the sinks' own noise.
     - low
     - sinks of sections 2 and 3 at gm/I of 8 or less
     - stretch row noise at tt

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - Section 3's M1 in triode (d 22 mV above o at ss), Q3 1.52 at tt, trim railed at code 31.
     - high
     - M2 sized from its fT, level plan closed at ss
     - rows q3_section and stability_highq, met at every corner
   * - R12
     - Sections drift apart with temperature; with the code held the bandwidth runs 153 to 327 MHz at tt.
     - high
     - section 1 on its own line pair, matched drift
     - row bandwidth at its twelve conditions, met (258.4 to 264.7 MHz); relative f0 over code and temperature open (tracking)
   * - R13
     - Codes 0 and 31 give 189 and 257 MHz at tt.
     - high
     - exponent measured on the working filter, code landed within 3 to 28
     - row trim_code, met
   * - R14
     - Section 2 crosses its oscillation bound at ss (-0.60 dB).
     - high
     - mid-range code, IBP stack headroom at ss
     - row stability_folded, met at every corner (5.46 dB or more)
   * - R15
     - Power-down current 1.43 uA at ff, 85 C.
     - medium
     - leaking branches found by current, see R23
     - row powerdown_current, met; the supply bench prints each block's share
   * - R16
     - The CTAT core loop has no shown margin or start-up, and its triode resistor's gate on vdd moves its share with supply.
     - medium
     - loop margin shown at every corner, gate from a supply-independent level
     - row bias_core_margin, met (51.8 to 54.6 degrees on the loop bench's copy); supply sensitivity open at code 31 (bias_supply)
   * - R17
     - The bias cell was the output of a script.
     - low
     - the netlist is the source, the generator removed
     - reading of the cell
   * - R18
     - The isolated p-wells of the followers are missing from the schematics.
     - medium
     - junction estimate in each wire-load group
     - reading of the cells; section 3 drawn with its p-wells and extracted
   * - R19
     - A pole at 12 f0 leaves 4.1 degrees of margin but lifts Q3 to 14.2 while every other row passes.
     - high
     - Q tuned with every pole in place, q3 held as a row
     - row q3_section, met at every corner
   * - R20
     - M2's gate is Q f0/fT2 of C1, 60 to 155 % at ss with a low fT.
     - high
     - M2 sized from its fT, short channel
     - row q3_section; crossings run
   * - R21
     - Section 1 in weak inversion and sections 2 and 3 in strong inversion move apart by 6.4 % at code 28 and 85 C.
     - high
     - section 1 on its own nbias and pbias pair with its own slope and fixed units
     - row ripple, met; relative f0 in the design notes, still 6 % apart at 85 C (open, tracking)
   * - R22
     - A section's HD3 read at its own output misses the 13.6 dB lift of the later sections at 240 MHz.
     - high
     - shares read in the whole filter
     - row hd3 at every corner (open)
   * - R23
     - Section 1's single header holds the whole supply in power-down and leaks 0.37 uA a half at ff, 85 C.
     - high
     - stacked header pair
     - row powerdown_current, met
   * - R24
     - Capacitors sized for noise push section 1's M1 near cut-off at the 80 MHz peak.
     - high
     - capacitors sized from each device's gm/I at the current budget
     - row hd3 (open)
   * - R25
     - Section 1's M2 error reaches the output 3.3 times more strongly than an input error at 240 MHz.
     - high
     - gm/I of each device set from its own signal current and lift
     - row hd3 (open)
   * - R26
     - A pfet at gm/I of 6 needs 1.15 to 1.25 V of Vsg at ss and puts section 3's M1 in triode again.
     - high
     - gm/I per device, level table closed with the real Vsg of every M2
     - hd3 bench headroom figures at ss; row hd3 open
   * - R27
     - With one M1 width the HD3 row is at risk at tt as well as at ss.
     - high
     - row pursued at every corner, attempts recorded
     - row hd3 at every corner (open)
   * - R28
     - The noise and area estimates assumed the first cut's capacitors.
     - low
     - noise carried as 1 to 1.7 mV until a .noise run lists each share
     - stretch row noise at tt

Findings on the drawn filter and the model
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R29
     - Section 2's own third harmonic sets HD3 (-48.5 dBc at its output, -35.5 dBc at the filter output at tt), and ss passes only because three devices enter triode at the trough and the shares cancel.
     - high
     - each section's share read at the filter output by the hd3 bench, with every device's Vds - Vdsat at the trough; nine attempts on sections 1 and 2 recorded, none reaching -42 dBc, because the level chain fixes the density of section 2's M2
     - row hd3 at every corner (open, listed in ``signoff/pending``); hd3 bench shares and margins
   * - R30
     - Tiny line references and separate n and p chains give sigma(I1) near 9 % in section 1 and 6 % in section 2, and 4 of 30 mismatch samples exceed 1.5 dB of ripple.
     - high
     - each p line folded from its own n line by 8 units identical to the section sinks, so the n chain's error moves IBN and IBP alike; one mix and one DAC bank per line pair
     - row ripple_mismatch, met at 0.49 to 1.12 dB once section 3's input was neutralised (R35) and the nominal ripple fell; sigma(I1) of the block alone in the design notes
   * - R31
     - The filter loses 5.2 dB at tt, 2.4 dB of it in section 1's M2 (gm/gds 7.9).
     - medium
     - a longer section 1 M2 was tried and gave back 1.8 dB, but lifted section 2's output past section 3's input window; the ac bench prints the gain of each section
     - row passband_gain at -6.5 dB holds this cut's gain; the plan's -3 dB is open, listed as gain_budget in ``signoff/pending``
   * - R32
     - The uncascoded IBP sources copy a reference that sits at another Vsd, so IBP moves about 10 %/V with vdd - y and section 2's f0 moves x1.81 from code 3 to 28 against x1.61.
     - medium
     - pcas made a level above vss (0.235 V) on which the fold diodes and section 3's sources sit, so every p copy and fold diode sees the same change of Vsd with vdd; IBP now moves 0.66 % at most from 1.71 to 1.89 V
     - supply and tracking tables in the design notes; the 0.5 % line drift and the 1 % relative f0 are open, listed as bias_supply and tracking in ``signoff/pending``, because section 2's own inversion level sets its code exponent
   * - R33
     - The bias cell is a flattened generator output of 705 device lines, so no ratio can be read.
     - medium
     - bias cell rewritten by hand from unit, switch, bank and fold subcircuits, each unit one instance, each ratio stated
     - reading of ``cells/pomelo_bias.spice`` (about 280 lines)
   * - R34
     - Q3 reads 6.05 in the filter and 5.94 alone at ff against 5.86, with no mismatch run, and pcas comes from a PTAT diode that does not follow the code.
     - medium
     - section 3's M2 at 24/0.18 um with C1 and C2 rescaled, and pcas taken from four coded sink units
     - rows q3_section and q at every corner; row q3_mismatch on the ac bench's fit of section 3 over 30 mismatch samples
   * - R35
     - The trimmed response rises 1.36 dB above its 10 MHz level at 250 MHz at tt, outside the 1 to 200 MHz ripple row.
     - medium
     - section 3's M1 Cgs draws a current from mid2 near f3 that lifts section 2's Q, so a 53 fF MIM capacitor from each input to the other half's output neutralises it; the peak falls to 0.50 dB at tt
     - ac bench peak_db and section fits; the 2.15 dB peak left at ss, where f3 sits 4.2 % below the prototype, is open as passband_edge in ``signoff/pending``
   * - R36
     - Section 3's supply wires carry 2.12 mA on 0.5 um of metal 2 through one via2 (4.2 mA/um).
     - high
     - every wire sized from its current, via arrays, supply straps on upper metal
     - fixed: every wire at 0.8 mA/um or less and every cut at half its rating or less, tabled in the design notes (vdd and vss run as 2.4 um metal 3 trunks on both sides, not on metal 5); DRC and LVS of section 3
   * - R37
     - Section 3's M1 halves sit 22.5 um apart with no common centroid or dummies, and C1 sits in the array's edge column.
     - high
     - common-centroid M1, dummies at every row end, C1 inside a dummy ring
     - fixed: M1 in a 2 by 2 block of tubs (p n over n p), M2 and the output sources in two rows crossed between the halves, dummy fingers at every matched row end (the clamps have none), C1 inside a ring of dummy units; rows q_mismatch and inner_loop_margin_mismatch of section 3
   * - R38
     - Section 3's halves are not mirror images, so the output common mode is only 37 dB below the differential at 256 MHz.
     - medium
     - cell mirrored about one axis, a row of the project's own on the conversion
     - fixed: one half drawn and mirrored, conversion 58.3 to 58.8 dB; row conversion of section 3 (at least 50 dB)
   * - R39
     - The only layout fault is caught by LVS, so nothing shows that the extracted parasitics reach a row.
     - low
     - a layout fault that keeps LVS clean and moves Q
     - fixed: the C1 detour fault moves the conversion to 40.7 dB and is caught by row conversion of section 3 (Q moves only 0.03)
   * - R40
     - The model's agreement row compares the sweep it was fitted on.
     - high
     - agreement on held-out points only
     - fixed: row model_agreement reads the worst of eight points that enter no fit (the held code at the four supply and temperature crossings, codes 0, 9, 25 and 31 at the trim condition), 0.43 %, 0.40 % and 0.44 % at tt, ss and ff
   * - R41
     - The model has no temperature or supply input, so with a PTAT reference it reads -14 % at -40 C and +13 % at 85 C.
     - high
     - f0 and Q fitted over temperature and supply
     - fixed: temperature and supply inputs, fits at -40, 27 and 85 C and 1.71, 1.8 and 1.89 V, and a chip-level bench on a PTAT reference (model/pomelo_chip_tb.sv) within 0.23 to 0.32 % of the transistors at the four crossings at tt
   * - R42
     - The model's HD3 at 250 MHz is 78 dB better than the transistors'.
     - high
     - distortion placed where it is born, fitted at several frequencies and two amplitudes
     - open, model revision; stretch row hd3_250_model listed in ``signoff/pending``
   * - R43
     - An unknown pd or code, or a reference at zero, stops a chip simulation.
     - medium
     - code ignored in power-down, unknown pd as power-down with a warning
     - fixed: code not read in power-down, an unknown pd or code held as power-down and a missing reference as no output, each with one warning; the four-state cases run in Icarus in model/pomelo_lpf_tb.sv (Verilator is two-state and skips them)
   * - R44
     - The model's wake is a typed-in rule (112 ns against 78 ns on transistors).
     - medium
     - signal wake fitted from the tone settling
     - open, model revision
   * - R45
     - Held-code ripple misses at the crossings (2.30 dB at ss, 85 C, 1.71 V).
     - high
     - sections 1 and 2 share one line pair; section 2's sink cascoded on ncaslow
     - fixed: row ripple at eighteen conditions a corner, 1.21 dB at most
   * - R46
     - Input noise integrated only to 251.2 MHz; section 3's schematic, lacking its wiring, reads as a view to simulate.
     - medium
     - linear noise grid ending at 264 MHz; documents name the extracted netlist
     - noise bench (1111.7 uV, pending); README and datasheet

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A parasitic pole at 12 f0 lifts the closed-loop Q3 to 14.2 and peaks the response by 6 dB near the band edge, while every specification row still passes.
     - high
     - a binding row of the project's own holds Q3 inside the whole filter within 5.86 to 7.16 at every corner, fitted over a band with its zero free
     - row q3_section; test cases ``section_fit_known`` and ``section_fit_fourth_order``
   * - C2
     - Temperature shaping added after one shared DAC keeps its CTAT share fixed while the code moves the rest, so IBP/IBN moves 2.8 % at code 0 and Q2 up to 11 %.
     - high
     - PTAT and CTAT mixed ahead of the DAC for each line, each mix scaled by its own matched bank on the same code
     - row ripple at every corner, met
