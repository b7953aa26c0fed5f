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

Every figure below is from the schematic at typical (tt, 1.8 V, 27 C), from
`signoff run signoff/pomelo.toml` on a clean clone at commit ff986c0. The
trim search ends on code 31, so these are first-cut figures. Rows that are
not met are listed in `signoff/pending` with their figures at every corner.

| figure | value at tt | limit |
|---|---|---|
| -3 dB bandwidth after trim | 257.0 MHz | 256.08 to 271.92 MHz |
| 528 MHz tone rejection | 54.5 dB | 30 dB |
| attenuation at 528 MHz | 53.4 dB | 30 dB |
| ripple, 1 to 200 MHz | 3.1 dB | 1.5 dB |
| HD3, 400 mVpp at 80 MHz | -30.1 dBc | -40 dBc |
| wake | 86.0 ns | 150 ns |
| supply current | 5.65 mA | 6 mA |
| section 3 Q in the filter | 1.52 | 5.86 to 7.16 |
| section 3 inner phase margin | 33.2 degrees | 4 degrees |
| folded ring margin, smaller | 1.69 dB | 3 dB |
| input noise, 1 to 264 MHz (estimate from .noise) | 699.8 uV rms | 700 uV rms |

The power-down current is specified at the fast corner only. It reads
1.43 uA at ff and 85 C in the same run, against 1 uA.

## Use

You need ngspice, the sky130A kit under `$PDK_ROOT` and the `signoff` command,
which runs the sign-off. To run the trimmed filter at typical and print its
code and figures, type:

    make filter

To pass the tests (the generated cell check, the measurement test cases and
the whole sign-off), type:

    make check

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off.
`SIGNOFF OPEN` means that every failing row stands in `signoff/pending`.
