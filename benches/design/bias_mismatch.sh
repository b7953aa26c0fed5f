#!/bin/bash
# Pomelo bias lines over 30 fixed mismatch seeds, two runs at a time
set -e
cd "$(dirname "$0")"
samples=${SAMPLES:-30}
folder=$(mktemp -d -p "$PWD" mismatch.XXXX)

# run each seed as its own deck
for seed in $(seq 1 "$samples"); do
  sed "1a .option seed=$seed" bias_mismatch.sp | sed 's#\.\./\.\./cells#../../../cells#; s#\.\./include/#../../include/#' > "$folder/seed$seed.sp"
done
for seed in $(seq 1 "$samples"); do
  echo "running seed $seed of $samples"
  ngspice -b "$folder/seed$seed.sp" > "$folder/seed$seed.log" 2>&1 &
  if (( seed % 2 == 0 )); then wait; fi
done
wait

# collect I1 per section, with the block's own share read against nominal lines
python3 - "$folder" "$samples" <<'PY'
import re, statistics, sys
folder, samples = sys.argv[1], int(sys.argv[2])
rows = []
for seed in range(1, samples + 1):
    text = open(f"{folder}/seed{seed}.log").read()
    block = re.search(r"^block i1_sect1 (\S+) i1_sect2 (\S+) ibn_sect1 (\S+) ibn_sect2 (\S+)", text, re.M)
    nominal = re.search(r"^nominal i1_sect1 (\S+) i1_sect2 (\S+) ibn_sect1 (\S+) ibn_sect2 (\S+)", text, re.M)
    lines = re.search(r"^lines (\S+) (\S+) (\S+) (\S+)", text, re.M)
    if not (block and nominal and lines):
        sys.exit(f"seed {seed}: no result")
    rows.append([-float(v) for v in block.groups()] + [-float(v) for v in nominal.groups()] + [float(v) for v in lines.groups()])
def spread(values):
    return 100 * statistics.pstdev(values) / statistics.mean(values)
for index, name in ((0, "section 1"), (1, "section 2")):
    whole = [row[index] for row in rows]
    loads = [row[4 + index] for row in rows]
    share = [row[index] - row[4 + index] for row in rows]
    mean = statistics.mean(whole)
    print(f"{name}: I1 {mean:.1f} uA, sigma(I1) {spread(whole):.2f} %, loads alone {spread(loads):.2f} %, "
          f"block share {100 * statistics.pstdev(share) / mean:.2f} %, range {min(whole):.1f} to {max(whole):.1f} uA")
ibn1 = [row[2] / row[6] for row in rows]
ibn2 = [row[3] / row[7] for row in rows]
ratio = [a / b for a, b in zip(ibn1, ibn2)]
print(f"nbias1 against nbias, block share of the unit current: sigma {100 * statistics.pstdev(ratio):.2f} %")
PY
rm -r "$folder"
