# Pomelo datasheet

Pomelo is a 264 MHz sixth-order differential low-pass filter for the
baseband of an MB-OFDM UWB receiver, where it sits ahead of the ADC. It is a
SKY130 hard macro built from 1.8 V transistors and MIM capacitors only. Three
source-follower biquads run in rising Q and approximate a 0.5 dB-ripple
Chebyshev type-I response. A bias block mirrors a PTAT reference current
through a 5-bit current DAC, so one code, trimmed once on the tester, holds
the -3 dB bandwidth within 8 % of 264 MHz over supply and temperature. The
filter needs no tuning loop, and it is usable within 108 ns of the release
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

Every transistor figure below is from the CI run (`.ci/run`) on commit
25716b0, whose cells are the ones in this tree. In these runs the bias
block and sections 1 and 2 are simulated from their SPICE netlists and
section 3 from the netlist that Magic extracts from its layout. The model
figures are from `signoff sim signoff/pomelo.toml model` at each corner on
commit 0c448ed, the same cells. Each bench first runs the production search
at its process, 27 C and 1.8 V, then holds the code. The corners are tt
(1.8 V, 27 C), ss (1.71 V, -40 C, high MIM) and ff (1.89 V, 85 C, low MIM).

| figure | source | tt | ss | ff | limit |
|---|---|---|---|---|---|
| trim code | transistors | 17 | 28 | 8 | 3 to 28 |
| -3 dB bandwidth, held code, 1.71 to 1.89 V and -40 to 85 C | transistors | 260.7 to 267.4 MHz | 259.5 to 266.7 MHz | 258.0 to 263.5 MHz | 242.88 to 285.12 MHz |
| bandwidth at the trim condition | transistors | 265.1 MHz | | | 256.08 to 271.92 MHz |
| 528 MHz tone rejection | transistors | 57.0 dB | 57.8 dB | 57.1 dB | at least 30 dB |
| attenuation at 528 MHz | transistors | 56.6 dB | 57.1 dB | 56.7 dB | at least 30 dB |
| ripple, 1 to 200 MHz | transistors | 0.84 dB | 0.85 dB | 1.22 dB | at most 1.5 dB |
| ripple over 30 mismatch samples | transistors | 0.49 to 1.54 dB, 1 above 1.5 dB | | | at most 1.5 dB |
| passband gain at 10 MHz | transistors | -5.30 dB | -6.03 dB | -6.03 dB | |
| peak of the response above 200 MHz, against 10 MHz | transistors | 1.54 dB at 249 MHz | 3.17 dB at 240 MHz | 0.49 dB | |
| HD3, 400 mVpp at 80 MHz | transistors | -34.3 dBc | -37.0 dBc | -36.6 dBc | at most -40 dBc |
| wake | transistors | 98.0 ns | 108.0 ns | 108.0 ns | at most 150 ns |
| supply current | transistors | 5.46 mA | | | at most 6 mA |
| power-down current | transistors | | | 0.041 uA | at most 1 uA |
| section 3 inner phase margin | transistors | 7.7 degrees | 7.9 degrees | 8.1 degrees | at least 4 degrees |
| folded ring margin, smaller | transistors | 6.26 dB | 6.32 dB | 6.23 dB | at least 3 dB |
| section 3 Q in the filter | transistors | 6.62 | 6.48 | 6.37 | 5.86 to 7.16 |
| bias core loop phase margin | transistors | 51.9 degrees | 54.6 degrees | 52.4 degrees | at least 45 degrees |
| input noise, 1 to 264 MHz (stretch, estimate from .noise) | transistors | 1046 uV rms | | | at most 700 uV rms |
| code chosen by the model's search | model | 17 | 28 | 9 | |
| bandwidth, model against transistors at that code | model | 0.22 % (264.55 against 265.13 MHz) | 0.002 % (259.49 against 259.49 MHz) | 0.79 % (267.13 against 269.26 MHz) | within 3 % |
| HD3, 500 mVpp at 250 MHz (stretch) | model | -114.0 dBc | -110.5 dBc | -109.4 dBc | at most -50 dBc |

The peak above 200 MHz is read from the ac bench's response of the same
run and lies outside the ripple row. At ss the search lands on code 28, the
top of its allowed range.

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
the bandwidth to the transistors within 0.79 % at every corner (model bench
on 0c448ed). On the cells of fcd02aa its HD3 at 80 MHz came within 0.4 dB of
the transistors at tt and ff and 2.1 dB at ss (the model bench's parameter
runs at code 16, against the same transient); that comparison was not
repeated on the present cells. Its HD3 at 250 MHz is not a
transistor figure: the cubic is fitted at 80 MHz and referred to each
section's input, so the model cannot show the distortion born inside
section 3 at its resonance. There the model reads -114.0 dBc at tt while the
transistors read -40.9 dBc at tt on the cells of a7a8908
(`benches/design/hd3_250.sp`).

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
| HD3, 400 mVpp at 80 MHz | -34.3 dBc at tt, -37.0 dBc at ss, -36.6 dBc at ff | Section 2's own third harmonic dominates (-36.3 dBc of the output at tt). The level chain fixes the density of its M2, and section 1's sink leaves saturation at the signal trough. Nine recorded attempts reach -36.2 dBc at tt at best. |
| ripple over the mismatch run | 0.49 to 1.54 dB, 1 of 30 samples above 1.5 dB | Folding each p line from its n line took the spread from 0.51 to 2.26 dB. A wider fold did not help, so what is left lies in the n chains or in the sections' own devices. |
| passband gain and the edge of the passband | -5.30 dB at 10 MHz, a 1.54 dB peak at 249 MHz at tt | Section 1's M2 loses gain. A longer M2 lifts section 2's output past section 3's input window. |
| input noise (stretch) | 1046 uV rms at tt | The sinks keep their current while gm1 is set by the capacitors, so their input-referred noise is high. |
| model HD3 at 250 MHz (stretch) | passes on the model only | The model's cubic, fitted at 80 MHz and referred to each section's input, cannot show the distortion born inside section 3 at its resonance, where the transistors read -40.9 dBc at tt. |
| relative tracking of the sections | not rerun on the folded bias block | On the third cut section 2 moved x1.81 from code 3 to 28 and sections 1 and 3 x1.61, more than the 1 % the ripple budget allows. |

Every open item stands in `signoff/pending`, which CI prints.
