# Pomelo

Pomelo is a 264 MHz sixth-order differential low-pass filter for the
baseband of an MB-OFDM UWB receiver, ahead of the ADC, on SKY130 1.8 V
devices. Three source-follower biquads run in rising Q. Sections 1 and 2 are
folded composite source followers. Section 3 is a high-Q super source
follower in its mirror form, with an nfet feedback device from the output to
vss. One bias block mirrors a 50 uA PTAT reference through matched 5-bit
current DAC banks, with its own temperature slope on each line and its own
line pair for section 1, so a single code trims the bandwidth once at test.
The filter works on the schematic at typical. The slow and fast corners and
most rows are still open (see `signoff/pending`).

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

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vinp, vinn | input | differential input at 0.9 V common mode |
| voutp, voutn | output | differential output, 250 fF load each |
| iref | input | 50 uA PTAT reference current at 27 C, sunk into the pin |
| code4 to code0 | input | 5-bit bias code, code4 the most significant |
| pd | input | power-down when high |

## Results

Every figure below is from the schematic, from `signoff run
signoff/pomelo.toml` on the working tree of commit 2ab17fc, at tt (1.8 V,
27 C), ss (1.71 V, -40 C, high MIM) and ff (1.89 V, 85 C, low MIM). Each
bench first runs the production search at its process, 27 C and 1.8 V, then
holds the code. Rows that are not met are listed in `signoff/pending`.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| trim code | 20 | 29 | 12 | 3 to 28 |
| -3 dB bandwidth, held code, over 1.71 to 1.89 V and -40 to 85 C | 259.9 to 265.7 MHz | 187.2 to 265.6 MHz | 251.6 to 263.6 MHz | 242.88 to 285.12 MHz |
| bandwidth at the trim condition | 266.1 MHz | | | 256.08 to 271.92 MHz |
| 528 MHz tone rejection | 56.7 dB | 59.7 dB | 56.9 dB | 30 dB |
| attenuation at 528 MHz | 56.2 dB | 58.8 dB | 56.5 dB | 30 dB |
| ripple, 1 to 200 MHz | 0.97 dB | 5.02 dB | 1.00 dB | 1.5 dB |
| ripple over 30 mismatch samples | 0.52 to 2.64 dB | | | 1.5 dB |
| HD3, 400 mVpp at 80 MHz | -40.2 dBc | -47.2 dBc | -39.1 dBc | -40 dBc |
| wake | 113.2 ns | 136.0 ns | 128.0 ns | 150 ns |
| supply current | 5.42 mA | | | 6 mA |
| power-down current | | | 0.030 uA | 1 uA |
| section 3 inner phase margin | 8.6 degrees | 8.6 degrees | 10.7 degrees | 4 degrees |
| folded ring margin, smaller | 5.02 dB | 5.20 dB | 6.03 dB | 3 dB |
| section 3 Q in the filter | 6.47 | 6.59 | 5.20 | 5.86 to 7.16 |
| input noise, 1 to 264 MHz (estimate from .noise, stretch) | 1195 uV rms | | | 700 uV rms |

The slow corner misses because section 2's IBP cascode leaves saturation at
1.71 V and -40 C. The fast corner misses section 3's Q because section 2
delivers about 1.08 V there, below the window in which section 3 holds its
Q. The design notes (`doc/design_notes.rst`) keep each block's figures and
attempts, and the design review (`doc/design_review.rst`) keeps every
finding with what covers it.

## Use

You need ngspice, the sky130A kit under `$PDK_ROOT` and the `signoff` command,
which runs the sign-off. To run the trimmed filter at typical and print its
code and figures, type:

    make filter

To pass the tests (the measurement test cases and the whole sign-off), type:

    make check

The whole sign-off takes about 18 minutes on eight cores. To run each block's
shortest benches at the crossings of process, supply, temperature and MIM
beyond the three corners (outside CI), type:

    make crossings

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off.
`SIGNOFF OPEN` means that every failing row stands in `signoff/pending`.
