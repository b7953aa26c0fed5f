# Pomelo datasheet

Pomelo is a 264 MHz sixth-order differential low-pass filter for the
baseband of an MB-OFDM UWB receiver, where it sits ahead of the ADC. It is a
SKY130 hard macro built from 1.8 V transistors and MIM capacitors only. Three
source-follower biquads run in rising Q and approximate a 0.5 dB-ripple
Chebyshev type-I response. A bias block mirrors a PTAT reference current
through a 5-bit current DAC, so one code, trimmed once on the tester, holds
the -3 dB bandwidth within 8 % of 264 MHz over supply and temperature. The
filter needs no tuning loop, and it is usable within 106 ns of the release
of power-down at every corner (wake row of the results below).

## Block diagram

```
              iref   code[4:0]   pd
                |        |        |
           +----+--------+--------+----+
           |          pomelo_bias       |
           +---+------------+-------+---+
               | nbias1, pbias1 (section 1), nbias, pbias, ncas, pcas, pd_n
 vinp  +-------------+   +-------------+   +-------------+  voutp
 ------| pomelo_sect1|---| pomelo_sect2|---| pomelo_sect3|-------
 vinn  | 100.5 MHz   |   | 194.8 MHz   |   | 256.5 MHz   |  voutn
       | Q 0.68      |   | Q 1.81      |   | Q 6.51      |
       +-------------+   +-------------+   +-------------+
```

Sections 1 and 2 are folded composite source followers, each held clear of
its oscillation bound m < n/(n-1). Section 3 is the high-Q cell: an
inverting stage closes a negative loop around its follower, so its Q is
sqrt(gm2 C2 / gm1 C1) with no positive feedback. Section 1 has a bias line
pair of its own, because its follower runs near weak inversion and drifts
with temperature and code unlike the others. Each p line is folded from its
own n line through copies of the section units, so the current of the
folded followers (the difference of the n and p currents) does not move
with the bias block's own mismatch in the n chain.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vinp, vinn | input | differential input, 0.9 V common mode |
| voutp, voutn | output | differential output, 0.58 V common mode at tt (model parameter run at tt on 0c448ed) |
| iref | input | 50 uA PTAT reference current at 27 C, sunk into the pin |
| code4 to code0 | input | bandwidth code, code4 the most significant |
| pd | input | power-down when high |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| input common mode | 0.9 V |
| source impedance | 100 ohm on each input |
| load | 250 fF on each output |
| signal | 400 mVpp differential for the HD3 figure |
| reference | 50 uA at 27 C, proportional to absolute temperature |

## Trimming the bandwidth

You trim each part once on the tester, at 27 C and 1.8 V:

1. Release pd and wait at least 150 ns.
2. Start from code 0. For each bit from code4 down to code0, set the bit,
   apply a tone at 10 MHz and one at 264 MHz, and keep the bit if the
   264 MHz tone comes out more than 3 dB below the 10 MHz tone.
3. Compare the code found with the code one above it, and keep the one whose
   264 MHz loss is nearer 3 dB.
4. Store the code. A search that ends on code 0 or code 31 means that the
   part lies outside the trim range.

A higher code gives more bias current and a higher bandwidth. One code step
moves the bandwidth by about 1.8 % (`make sweeps` on fde1960, tt, code 16). Hold the stored code at every supply and
temperature; the filter tracks them on its own.

## Power-down and wake

With pd high every branch is cut and the outputs are pulled to vss. After pd
falls, the output common mode settles within 10 mV and a 50 MHz tone within
0.5 dB of its final amplitude in the wake time given below. The bias block's
CTAT core starts on its own in every run.

## Results

Every transistor figure below is from `signoff run signoff/pomelo.toml` on
commit 891bd23, whose cells are the ones in this tree, and the model
figures are from the CI run on 237c6ea, which repeated every transistor
figure. In these runs the bias
block and sections 1 and 2 are simulated from their SPICE netlists and
section 3 from the netlist that Magic extracts from its layout. Each bench
first runs the production search at its process, 27 C and 1.8 V, then holds
the code. The corners are tt (1.8 V, 27 C), ss (1.71 V, -40 C, high MIM)
and ff (1.89 V, 85 C, low MIM).

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| trim code | transistors | 17 | 27 | 9 | 3 to 28 |
| -3 dB bandwidth, held code, at 1.71 and 1.89 V and -40 and 85 C | transistors | 261.6 to 264.9 MHz | 259.8 to 264.0 MHz | 261.7 to 264.5 MHz | 242.88 to 285.12 MHz |
| bandwidth at the trim condition | transistors | 263.7 MHz | | | 256.08 to 271.92 MHz |
| 528 MHz tone rejection | transistors | 56.7 dB | 57.3 dB | 56.1 dB | at least 30 dB |
| attenuation at 528 MHz | transistors | 56.3 dB | 56.6 dB | 55.7 dB | at least 30 dB |
| ripple, 1 to 200 MHz | transistors | 0.85 dB | 0.77 dB | 1.36 dB | at most 1.5 dB |
| ripple over 30 mismatch samples | transistors | 0.49 to 1.40 dB | | | at most 1.5 dB |
| passband gain at 10 MHz | transistors | -5.30 dB | -6.07 dB | -6.07 dB | at least -6.5 dB (own row) |
| peak of the response to 264 MHz, against 10 MHz | transistors | 0.44 dB | 1.66 dB | 0.71 dB | |
| HD3, 400 mVpp at 80 MHz | transistors | -34.9 dBc | -37.9 dBc | -37.8 dBc | at most -40 dBc |
| wake | transistors | 92.2 ns | 106.0 ns | 88.6 ns | at most 150 ns |
| supply current | transistors | 5.40 mA | | | at most 6 mA |
| power-down current | transistors | | | 0.040 uA | at most 1 uA |
| section 3 inner phase margin | transistors | 8.7 degrees | 8.8 degrees | 9.2 degrees | at least 4 degrees |
| folded ring margin, smaller | transistors | 5.87 dB | 5.87 dB | 5.97 dB | at least 3 dB |
| section 3 Q in the filter | transistors | 6.62 | 6.50 | 6.26 | 5.86 to 7.16 |
| section 3 Q over the 30 mismatch samples | transistors | 6.51 to 6.65 | | | 5.86 to 7.16 |
| bias core loop phase margin | transistors | 51.9 degrees | 54.6 degrees | 52.4 degrees | at least 45 degrees |
| input noise, 1 to 264 MHz (stretch, estimate from .noise) | transistors | 1061 uV rms | | | at most 700 uV rms |
| code chosen by the model's search | model | 17 | 27 | 9 | |
| bandwidth, model against transistors, worst of eight points off the fit | model | 0.43 % | 0.40 % | 0.44 % | within 3 % |
| HD3, 500 mVpp at 250 MHz (stretch) | model | -114.3 dBc | -110.8 dBc | -110.5 dBc | at most -50 dBc |

The peak to 264 MHz is read from the ac bench's response of the same run
and lies outside the ripple row. At ss section 3 sits 2.8 % below its
planned f0 (249.2 against 256.5 MHz) while section 2 sits 0.6 % above it,
so the response rises near the band edge.

Each section fitted inside the trimmed filter (ac bench, same run):

| corner | f1, Q1 | f2, Q2 | f3, Q3 | gain of sections 1, 2, 3 |
|---|---|---|---|---|
| plan | 100.5 MHz, 0.68 | 194.8 MHz, 1.81 | 256.5 MHz, 6.51 | |
| tt | 99.2 MHz, 0.679 | 190.9 MHz, 1.794 | 258.0 MHz, 6.62 | -4.10, -1.08, -0.16 dB |
| ss | 98.8 MHz, 0.694 | 195.9 MHz, 1.785 | 249.2 MHz, 6.50 | -5.12, -0.80, -0.18 dB |
| ff | 106.0 MHz, 0.651 | 183.9 MHz, 1.759 | 261.4 MHz, 6.26 | -4.50, -1.45, -0.15 dB |

## Layout

Section 3 is drawn as one half mirrored about the cell's vertical axis, so
every wire and coupling of one half has its twin. Its four M1 tubs sit in a
2 by 2 common-centroid block, M2 and the output sources are split across
two rows crossed between the halves, every matched row ends in a dummy
finger, and C1 sits inside the MIM array, which a ring of dummy units
surrounds. Every wire is sized for its current (0.79 mA/um at most on
metal 1 and 2). The cell measures 124.5 by 293.9 um (36,594 um2). Alone it
holds the following rows (`signoff run signoff/pomelo_sect3.toml` on
891bd23):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| Q, trimmed on its own f0 | 6.61 | 6.26 | 6.12 | 5.86 to 7.16 |
| Q over 30 mismatch samples | 6.55 to 6.63 | | | 5.86 to 7.16 |
| inner phase margin | 8.5 degrees | 8.9 degrees | 9.3 degrees | at least 4 degrees |
| differential to common-mode conversion at 256 MHz | 58.4 dB | 58.3 dB | 58.8 dB | at least 50 dB (own row) |

The conversion holds for the drawn cell with nominal devices. Over the
mismatch samples the devices' own mismatch takes it down to 23.4 dB.

## Behavioural model

model/pomelo_lpf.sv is a real-number SystemVerilog model of the filter for
chip-level simulation. Its ports are the filter's pins, with inp, inn, outp,
outn and iref as real values (volts and amperes), and two real inputs,
temperature (C) and vdd (V), which you drive from the chip's own
conditions. Each section is a biquad with its f0, Q, zero and DC gain, fed
with its own input plus a cubic term whose quadrature part grows with
frequency. The model reads a parameter file, named by the plusarg its
PARAMS_PLUSARG parameter gives, that benches/model/run_model.sh writes from
ngspice runs of the transistors at one corner. Every value in that file
comes from those runs.

Each section's f0, Q, zero and gain are fitted inside the whole filter at
codes 3, 16 and 28 at five conditions: 27 C and 1.8 V, -40 and 85 C at
1.8 V, and 1.71 and 1.89 V at 27 C. The model adds a parabola in
temperature and one in supply through these fits, and across the codes it
follows a parabola in the log of the unit current, ln((k0 + code) iref /
Iptat(T)), where Iptat(T) is the bench's PTAT reference at the model's
temperature input (50 uA at 27 C, proportional to absolute temperature).
A PTAT reference at chip level therefore moves the model as it moves the
transistors. A temperature or supply outside the fitted span is held at
the span's end, with one warning.

| parameter file key | meaning |
|---|---|
| temperatures_c, supplies_v | the three temperatures and supplies of the fits |
| iref_a | the PTAT reference at the middle temperature |
| codes | the three codes of the fits (3, 16, 28) |
| sectionN_f0_mhz, _q, _zero_mhz, _gain | fitted inside the whole filter at each code, at 27 C and 1.8 V |
| the same keys with _cold, _hot, _low and _high | the same fits at -40 C, 85 C, 1.71 V and 1.89 V |
| sectionN_k0 | fixed DAC units of the section's lines, counted from the netlist |
| sectionN_cubic | in-phase and quadrature cubic, 1/V^2, referred to the section's input |
| cubic_fit_mhz | tone frequency of the cubic fit (80 MHz, 400 mVpp) |
| output_common_mode_v, powerdown_output_v, wake_ns | from a power-down release on transistors at code 16 |

The pins behave as follows:

| condition | model |
|---|---|
| pd high | outputs at the power-down level, code not read |
| pd unknown | held powered down, one warning |
| code unknown while pd is low | held powered down, one warning |
| iref at zero, negative or not a number while pd is low | no output (power-down level), one warning, and the filter returns with the reference |

The model's bench model/pomelo_trim_tb.sv runs the production search above
with real tones at 27 C and 1.8 V, then holds the code at the four
crossings of 1.71 and 1.89 V with -40 and 85 C, and runs codes 0, 9, 25
and 31 at 27 C and 1.8 V. None of these eight points enters a fit. The
sign-off runs the transistors at the same points, and the model_agreement
row holds the worst error. The model reads within 0.43 % of the transistors
at tt, 0.40 % at ss and 0.44 % at ff (CI run on 237c6ea, the cells of this
tree). The chip-level bench
model/pomelo_chip_tb.sv runs the model on a PTAT reference that follows its
temperature input, and holds code 17 within 0.23 to 0.32 % of the
transistors at the four crossings at tt.

The model's HD3 at 250 MHz is not a transistor figure: the cubic is fitted
at 80 MHz and referred to each section's input, so the model cannot show
the distortion born inside section 3 at its resonance. There the model
reads -114.3 dBc at tt while the transistors read -41.4 dBc at tt on the
cells of a5a3b4b (`benches/design/hd3_250.sp` on c1aa5ae). Its wake is a
rule from the common-mode settling of the transistors, not a fit of the
tone's settling.

## Curves

The plots are drawn by `make plots` (doc/plots/make_plots.py) from the sign-off
run and from `make sweeps`; each names the run that made it.

![Response after trim](plots/response.png)

![Bandwidth against code](plots/bandwidth_code.png)

![Model HD3 against frequency](plots/hd3_frequency.png)

![Wake from power-down](plots/wake.png)

![Section 3 layout](pomelo_sect3_layout.png)

## Planted faults

The sign-off applies each fault to a copy of the tree and expects its row to
fail.

| fault | patch | caught by |
|---|---|---|
| section 1's follower header left out | tests/faults/sect1_header_left_out.patch | power-down current row |
| section 2's C1 and C2 exchanged | tests/faults/sect2_capacitors_exchanged.patch | ripple row |
| one M2 block of each half of section 3 on the other half's gate line | tests/faults/sect3_crossed_gate.patch | LVS of section 3 |
| half p's C1 line in section 3 on a 45 um detour of metal 4, LVS clean | tests/faults/sect3_c1_detour.patch | conversion row of section 3 (40.7 dB at ss, signoff run on 891bd23) |

## Not met

| item | best figure | reason |
|---|---|---|
| HD3, 400 mVpp at 80 MHz | -34.9 dBc at tt, -37.9 dBc at ss, -37.8 dBc at ff | Section 2's own third harmonic dominates (-36.7 dBc of the output at tt). The level chain fixes the density of its M2, and at ss section 1's sink leaves saturation at the signal trough. Nine recorded attempts reach -36.2 dBc at tt at best. |
| passband gain | -5.30 dB at 10 MHz at tt | Section 1's M2 loses gain (-4.10 dB of it). A longer M2 lifts section 2's output past section 3's input window. |
| edge of the passband | a 1.66 dB peak at ss | Section 3 sits 2.8 % below its planned f0 at ss, and section 2's f0 moves against the others' over process. |
| input noise (stretch) | 1061 uV rms at tt | The sinks keep their current while gm1 is set by the capacitors, so their input-referred noise is high. |
| model HD3 at 250 MHz (stretch) | passes on the model only | The model's cubic, fitted at 80 MHz and referred to each section's input, cannot show the distortion born inside section 3 at its resonance, where the transistors read -41.4 dBc at tt (hd3_250 design bench on c1aa5ae). |
| relative tracking of the sections | f2/f1 0.816 to 1.117 over codes 3 to 28 and -40 to 85 C (tracking bench at tt on 64b95ac) | Section 2's devices sit near weak inversion, so its f0 grows faster with the code than sections 1 and 3, more than the 1 % the ripple budget allows. |
| supply rejection of the bias lines | section 1's line current moves up to 1.61 % from 1.71 to 1.89 V (line supply bench at tt on 64b95ac) | The nbias lines drift on their own, and section 1's sink sits at its Vdsat at ss. |

Every open item stands in `signoff/pending`, which CI prints.
