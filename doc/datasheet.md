# Pomelo datasheet

Pomelo is a 264 MHz sixth-order differential low-pass filter for the
baseband of an MB-OFDM UWB receiver, where it sits ahead of the ADC. It is a
SKY130 hard macro built from 1.8 V transistors and MIM capacitors only. Three
source-follower biquads run in rising Q and approximate a 0.5 dB-ripple
Chebyshev type-I response. A bias block mirrors a PTAT reference current
through a 5-bit current DAC, so one code, trimmed once on the tester, holds
the -3 dB bandwidth within 8 % of 264 MHz over supply and temperature. The
filter needs no tuning loop, and it is usable within 129 ns of the release
of power-down at every corner (wake row of the results below).

## Block diagram

```
              iref   code[4:0]   pd
                |        |        |
           +----+--------+--------+----+
           |          pomelo_bias       |
           +---+------------+-------+---+
               | nbias1, pbias1 (sections 1 and 2), nbias, pbias, ncas, ncaslow, pcas, pd_n
 vinp  +-------------+   +-------------+   +-------------+  voutp
 ------| pomelo_sect1|---| pomelo_sect2|---| pomelo_sect3|-------
 vinn  | 100.5 MHz   |   | 194.8 MHz   |   | 256.5 MHz   |  voutn
       | Q 0.68      |   | Q 1.81      |   | Q 6.51      |
       +-------------+   +-------------+   +-------------+
```

Sections 1 and 2 are folded composite source followers, each held clear of
its oscillation bound m < n/(n-1). Section 3 is the high-Q cell: an
inverting stage closes a negative loop around its follower, so its Q is
sqrt(gm2 C2 / gm1 C1) with no positive feedback. Sections 1 and 2 share one
bias line pair and section 3 has its own, because section 3's C1 is largely
its M2 gate and does not follow the MIM corner, so its line must move
differently with the code. Section 1's follower runs below threshold at
every corner, and section 2's sink is cascoded on the ncaslow level, which
holds it at the Vds of its line's diode. Each p line is folded from its own
n line through copies of the section units, so the current of the folded
followers (the difference of the n and p currents) does not move with the
bias block's own mismatch in the n chain. With the code held, the sections'
f0 follow one another over supply, temperature and process.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vinp, vinn | input | differential input, 0.9 V common mode |
| voutp, voutn | output | differential output, 0.66 V common mode at tt (model parameter run at tt on 0a475ae) |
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
moves the bandwidth by about 1.5 % (`make sweeps` on 0a475ae, tt, code 15).
Hold the stored code at every supply and temperature; the filter tracks
them on its own.

## Power-down and wake

With pd high every branch is cut and the outputs are pulled to vss. After pd
falls, the output common mode settles within 10 mV and a 50 MHz tone within
0.5 dB of its final amplitude in the wake time given below. The bias block's
CTAT core starts on its own in every run.

## Results

Every transistor and model figure below is from `signoff sim
signoff/pomelo.toml` of every bench at tt, ss and ff on commit 0a475ae,
whose cells are the ones in this tree. In this run the bias block and
sections 1 and 2 are simulated from their SPICE netlists and section 3 from
the netlist that Magic extracts from its layout. Simulate section 3 from the
netlist extracted from its layout; its schematic leaves out the wiring that
its capacitors are sized against. Each bench first runs the production
search at its process, 27 C and 1.8 V, then holds the code. The corners are
tt (1.8 V, 27 C), ss (1.71 V, -40 C, high MIM) and ff (1.89 V, 85 C, low
MIM); the bandwidth and ripple rows are also taken at -40, 27 and 85 C and
at 1.71 and 1.89 V at each process with the code held.

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| trim code | transistors | 15 | 27 | 7 | 3 to 28 |
| -3 dB bandwidth, held code, at 1.71 and 1.89 V and -40 and 85 C | transistors | 256.4 to 267.1 MHz | 256.7 to 265.8 MHz | 260.5 to 269.9 MHz | 242.88 to 285.12 MHz |
| bandwidth at the trim condition | transistors | 263.7 MHz | | | 256.08 to 271.92 MHz |
| 528 MHz tone rejection | transistors | 56.9 dB | 58.5 dB | 55.1 dB | at least 30 dB |
| attenuation at 528 MHz | transistors | 56.2 dB | 57.5 dB | 54.5 dB | at least 30 dB |
| ripple, 1 to 200 MHz, held code at -40, 27 and 85 C and 1.71 and 1.89 V | transistors | 0.66 to 0.86 dB | 0.70 to 0.94 dB | 0.60 to 1.21 dB | at most 1.5 dB |
| ripple over 30 mismatch samples | transistors | 0.58 to 1.42 dB (0.62 to 1.12 dB with seed 2) | | | at most 1.5 dB |
| passband gain at 10 MHz | transistors | -3.82 dB | -3.21 dB | -4.95 dB | at least -6.5 dB (own row) |
| peak of the response to 264 MHz, against 10 MHz | transistors | 0.61 dB | 0.51 dB | 1.10 dB | |
| HD3, 400 mVpp at 80 MHz | transistors | -29.9 dBc | -30.5 dBc | -35.1 dBc | at most -40 dBc |
| wake | transistors | 118.3 ns | 128.2 ns | 112.3 ns | at most 150 ns |
| supply current | transistors | 5.69 mA | | | at most 6 mA |
| power-down current | transistors | | | 0.068 uA | at most 1 uA |
| section 3 inner phase margin | transistors | 8.7 degrees | 9.4 degrees | 8.7 degrees | at least 4 degrees |
| folded ring margin, smaller | transistors | 5.79 dB | 5.60 dB | 6.07 dB | at least 3 dB |
| section 3 Q in the filter | transistors | 6.52 | 6.11 | 6.46 | 5.86 to 7.16 |
| section 3 Q over the 30 mismatch samples | transistors | 6.38 to 6.55 | | | 5.86 to 7.16 |
| bias core loop phase margin | transistors | 52.1 degrees | 54.9 degrees | 52.4 degrees | at least 45 degrees |
| input noise, 1 to 264 MHz (stretch, estimate from .noise) | transistors | 1112 uV rms | | | at most 700 uV rms |
| code chosen by the model's search | model | 15 | 27 | 7 | |
| bandwidth, model against transistors, worst of eight points off the fit | model | 0.46 % | 0.51 % | 0.52 % | within 3 % |
| HD3, 500 mVpp at 250 MHz (stretch) | model | -108.3 dBc | -107.9 dBc | -114.0 dBc | at most -50 dBc |

The input noise is from the noise bench run alone (`signoff sim
signoff/pomelo.toml noise --corner tt` on the same cells), integrated on a
linear grid of 0.5 MHz steps that ends at 264 MHz.

The peak to 264 MHz is read from the ac bench's response of the same run
and lies outside the ripple row. It reaches 2.18 dB at ff, -40 C and
1.71 V, where section 3 sits 2.7 % below its planned f0 and sections 1
and 2 run 4.9 and 3.4 % fast against it.

Each section fitted inside the trimmed filter (ac bench, same run):

| corner | f1, Q1 | f2, Q2 | f3, Q3 | gain of sections 1, 2, 3 |
|---|---|---|---|---|
| plan | 100.5 MHz, 0.68 | 194.8 MHz, 1.81 | 256.5 MHz, 6.51 | |
| tt | 98.1 MHz, 0.681 | 195.9 MHz, 1.776 | 256.1 MHz, 6.52 | -2.99, -0.67, -0.19 dB |
| ss | 95.4 MHz, 0.696 | 193.3 MHz, 1.816 | 250.1 MHz, 6.11 | -2.51, -0.49, -0.24 dB |
| ff | 103.1 MHz, 0.654 | 201.5 MHz, 1.678 | 260.9 MHz, 6.46 | -3.95, -0.86, -0.16 dB |

## Layout

Section 3 is drawn as one half mirrored about the cell's vertical axis, so
every wire and coupling of one half has its twin. Its four M1 tubs sit in a
2 by 2 common-centroid block, M2 and the output sources are split across
two rows crossed between the halves, every matched row ends in a dummy
finger, and C1 sits inside the MIM array, which a ring of dummy units
surrounds. Every wire is sized for its current (0.79 mA/um at most on
metal 1 and 2). The cell measures 124.5 by 293.9 um (36,594 um2). Alone it
holds the following rows (`signoff run signoff/pomelo_sect3.toml` on the
cells of 0a475ae):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| code of its own search | 15 | 27 | 8 | |
| Q, trimmed on its own f0 | 6.63 | 6.26 | 6.08 | 5.86 to 7.16 |
| Q over 30 mismatch samples | 6.55 to 6.64 | | | 5.86 to 7.16 |
| inner phase margin | 8.4 degrees | 8.9 degrees | 9.4 degrees | at least 4 degrees |
| inner phase margin over the samples | 8.4 to 8.5 degrees | | | at least 4 degrees |
| differential to common-mode conversion at 256 MHz | 57.6 dB | 58.0 dB | 59.7 dB | at least 50 dB (own row) |

The conversion holds for the drawn cell with nominal devices. Over the
mismatch samples the devices' own mismatch takes it down to 22.5 dB.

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
row holds the worst error. The model reads within 0.46 % of the transistors
at tt, 0.51 % at ss and 0.52 % at ff (`signoff sim` on 0a475ae, the cells of
this tree). The chip-level bench model/pomelo_chip_tb.sv runs the model on a
PTAT reference that follows its temperature input, on that run's parameter
file at tt (kept as tests/cases/model_params_tt_run.txt), and holds code 15
within 0.03 to 0.46 % of the transistors at the four crossings.

The model's HD3 at 250 MHz is not a transistor figure: the cubic is fitted
at 80 MHz and referred to each section's input, so the model cannot show
the distortion born inside section 3 at its resonance. There the model
reads -108.3 dBc at tt while the transistors read -40.0 dBc at tt, -42.4 dBc
at ss and -39.1 dBc at ff (`benches/design/hd3_250.sp` on the cells of
0a475ae, section 3 extracted). Its wake is a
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
| half p's C1 line in section 3 on a 45 um detour of metal 4, LVS clean | tests/faults/sect3_c1_detour.patch | conversion row of section 3 (40.0 dB at tt, signoff run on the cells of 0a475ae) |

## Not met

| item | best figure | reason |
|---|---|---|
| HD3, 400 mVpp at 80 MHz | -29.9 dBc at tt, -30.5 dBc at ss, -35.1 dBc at ff | Section 1's own third harmonic sets the row at tt and ss (-34.8 and -31.4 dBc of the output). The devices that track over process run at a higher gm/I, and the filter loses less gain, so the later sections see a larger signal. The cells before this bias plan read -34.9 dBc at tt but missed the ripple at the crossings. |
| passband gain | -3.82 dB at 10 MHz at tt | Section 1's M2 loses gain (-2.99 dB of it). A 120/0.18 M2 with a higher gm/gds took HD3 to -21.3 dBc at ss. |
| edge of the passband | a 2.18 dB peak at ff, -40 C, 1.71 V | Section 3 sits 2.7 % below its planned f0 there, while sections 1 and 2 run 4.9 and 3.4 % fast against it. |
| input noise (stretch) | 1112 uV rms at tt, integrated to 264 MHz (`signoff sim` noise at tt on the cells of 0a475ae) | The sinks keep their current while gm1 is set by the capacitors, so their input-referred noise is high. Section 2's sink gives 30.0 % of the noise power and section 3's follower 24.0 %. |
| model HD3 at 250 MHz (stretch) | passes on the model only | The model's cubic, fitted at 80 MHz and referred to each section's input, cannot show the distortion born inside section 3 at its resonance, where the transistors read -40.0 dBc at tt (hd3_250 design bench on the cells of 0a475ae). |
| relative tracking of the sections | f2/f1 0.981 to 1.005 and f3/f1 0.899 to 1.022 over codes 3 to 28 and -40 to 85 C (tracking bench at tt on the cells of 0a475ae, section 3 from its schematic) | Section 3's line moves its f0 more per code than the shared line of sections 1 and 2 (x1.57 against x1.41 from code 3 to 28). At a held code the ratios stay within 0.972 to 1.005. |
| supply rejection of the bias lines | section 2's I1 moves up to 2.88 % and section 3's sources up to 3.93 % from 1.71 to 1.89 V (line supply bench at tt on the cells of 0a475ae) | Section 2's source and section 3's sources are not cascoded and follow vdd. |

Every open item stands in `signoff/pending`, which CI prints.
