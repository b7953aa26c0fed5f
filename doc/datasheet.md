# Pomelo datasheet

Pomelo is a 264 MHz sixth-order differential low-pass filter for the
baseband of an MB-OFDM UWB receiver, where it sits ahead of the ADC. It is a
SKY130 hard macro built from 1.8 V transistors and MIM capacitors only. Three
source-follower biquads run in rising Q and approximate a 0.5 dB-ripple
Chebyshev type-I response. A bias block mirrors a PTAT reference current
through a 5-bit current DAC, so one code, trimmed once on the tester, holds
the -3 dB bandwidth within 8 % of 264 MHz over supply and temperature. The
filter needs no tuning loop, and it is usable within 113 ns of the release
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
with temperature and code unlike the others.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vinp, vinn | input | differential input, 0.9 V common mode |
| voutp, voutn | output | differential output, 0.62 V common mode at tt (model parameter run at tt on fde1960) |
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
commit fcd02aa, whose cells are the ones in this tree, except HD3 and the
supply currents, which come from `signoff sim` of the hd3 and supply benches
on that commit after those benches were mended for section 3's split ports.
The CI run of commit 4925b44, on the same cells, repeated every one of them.
In these runs the bias
block and sections 1 and 2 are simulated from their SPICE netlists and
section 3 from the netlist that Magic extracts from its layout. The model
figures are from `signoff sim signoff/pomelo.toml model` at each corner on
commit fde1960. Each bench first runs the production search at its process,
27 C and 1.8 V, then holds the code. The corners are tt (1.8 V, 27 C), ss
(1.71 V, -40 C, high MIM) and ff (1.89 V, 85 C, low MIM).

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| trim code | transistors | 16 | 25 | 9 | 3 to 28 |
| -3 dB bandwidth, held code, 1.71 to 1.89 V and -40 to 85 C | transistors | 259.8 to 262.1 MHz | 260.6 to 264.7 MHz | 258.4 to 262.0 MHz | 242.88 to 285.12 MHz |
| bandwidth at the trim condition | transistors | 263.6 MHz | | | 256.08 to 271.92 MHz |
| 528 MHz tone rejection | transistors | 57.4 dB | 58.6 dB | 56.6 dB | at least 30 dB |
| attenuation at 528 MHz | transistors | 57.0 dB | 57.9 dB | 56.2 dB | at least 30 dB |
| ripple, 1 to 200 MHz | transistors | 0.59 dB | 0.80 dB | 0.40 dB | at most 1.5 dB |
| ripple over 30 mismatch samples | transistors | 0.51 to 2.26 dB, 4 above 1.5 dB | | | at most 1.5 dB |
| HD3, 400 mVpp at 80 MHz | transistors | -34.6 dBc | -57.5 dBc | -37.1 dBc | at most -40 dBc |
| wake | transistors | 112.5 ns | 109.5 ns | 100.4 ns | at most 150 ns |
| supply current | transistors | 4.98 mA | | | at most 6 mA |
| power-down current | transistors | | | 0.029 uA | at most 1 uA |
| section 3 inner phase margin | transistors | 7.9 degrees | 8.0 degrees | 8.8 degrees | at least 4 degrees |
| folded ring margin, smaller | transistors | 5.86 dB | 5.46 dB | 6.89 dB | at least 3 dB |
| section 3 Q in the filter | transistors | 6.73 | 6.78 | 6.05 | 5.86 to 7.16 |
| bias core loop phase margin | transistors | 51.8 degrees | 54.6 degrees | 52.3 degrees | at least 45 degrees |
| input noise, 1 to 264 MHz (stretch, estimate from .noise) | transistors | 1047 uV rms | | | at most 700 uV rms |
| code chosen by the model's search | model | 16 | 25 | 9 | |
| bandwidth, model against transistors at that code | model | 0.03 % (263.56 against 263.62 MHz) | 0.22 % (260.07 against 260.64 MHz) | 0.18 % (260.48 against 260.96 MHz) | within 3 % |
| HD3, 500 mVpp at 250 MHz (stretch) | model | -118.7 dBc | -109.7 dBc | -108.8 dBc | at most -50 dBc |

## Behavioural model

model/pomelo_lpf.sv is a real-number SystemVerilog model of the filter for
chip-level simulation. Its ports are the filter's pins, with inp, inn, outp,
outn and iref as real values (volts and amperes). Each section is a biquad
with its f0, Q, zero and DC gain, fed with its own input plus a cubic term
whose quadrature part grows with frequency, and the code sets every f0
through the DAC's unit current and the measured bandwidth exponent. The
model reads a parameter file, named by the plusarg its PARAMS_PLUSARG
parameter gives, that benches/model/run_model.sh writes from ngspice runs of
the transistors at one corner. Every value in that file comes from those runs.

| parameter file key | meaning |
|---|---|
| codes | the three codes of the fits (3, 16, 28) |
| sectionN_f0_mhz, _q, _zero_mhz, _gain | fitted inside the whole filter at each code |
| sectionN_k0 | fixed DAC units of the section's lines, counted from the netlist |
| sectionN_cubic | in-phase and quadrature cubic, 1/V^2, referred to the section's input |
| cubic_fit_mhz | tone frequency of the cubic fit (80 MHz, 400 mVpp) |
| output_common_mode_v, powerdown_output_v, wake_ns | from a power-down release on transistors |

The model's bench model/pomelo_trim_tb.sv runs the production search above
with real tones at the trim condition, holds the code at the corner's own
supply and temperature, and reads the bandwidth and the HD3 at 250 MHz. The
sign-off confirms each code it chooses on the transistors. The model holds
the bandwidth to the transistors within 0.22 % at every corner, and its HD3 at 80 MHz
within 0.4 dB at tt and ff and 2.1 dB at ss (the model bench's parameter runs
at each corner on the cells of fcd02aa, code 16, against the same transient). Its HD3 at 250 MHz is not a
transistor figure: the cubic is fitted at 80 MHz and referred to each
section's input, so the model cannot show the distortion born inside
section 3 at its resonance. There the model reads -118.7 dBc at tt while the
transistors read -40.9 dBc at tt (the hd3 bench moved to 250 MHz and
500 mVpp, `signoff sim` at tt on these cells).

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
| section 2's C1 and C2 exchanged | tests/faults/sect2_capacitors_exchanged.patch | ripple row (Q2 falls to 0.88, the search rails at code 31) |
| one M2 block of each half of section 3 on the other half's gate line | tests/faults/sect3_crossed_gate.patch | LVS of section 3 |

## Not met

| item | best figure | reason |
|---|---|---|
| HD3, 400 mVpp at 80 MHz | -34.6 dBc at tt, -37.1 dBc at ff (met at ss, -57.5 dBc) | Section 2's own third harmonic dominates. The level plan at ss, 1.71 V, -40 C caps the density of its M2, and five recorded attempts reach -36.2 dBc at tt at best. |
| ripple over the mismatch run | 0.51 to 2.26 dB, 4 of 30 samples above 1.5 dB | The n and p paths of each bias line pair mismatch by a few percent, and the folded sections lift that 2.6 times into their M1 current. Larger bias paths met the mismatch run at tt (0.54 to 1.24 dB) but moved the nominal ripple at ss to 2.08 dB. |
| input noise (stretch) | 1047 uV rms at tt | The sinks keep their current while gm1 is set by the capacitors, so their input-referred noise is high. |
| model HD3 at 250 MHz (stretch) | passes on the model only | The model's cubic, fitted at 80 MHz and referred to each section's input, cannot show the distortion born inside section 3 at its resonance, where the transistors read -40.9 dBc at tt. |
| relative tracking of the sections | section 2 moves x1.81 from code 3 to 28, sections 1 and 3 x1.61 | The ripple and bandwidth rows hold at the corners, but the sections drift apart by more than the 1 % the ripple budget allows, and at ss the passband dips by more than 3 dB below code 8. |

Every open item stands in `signoff/pending`, which CI prints.
