# Noise share of each device
#
# Reruns the noise bench's deck from a sign-off run folder with ngspice's
# per-device summary, and groups each device's integrated input noise by
# section and role. Usage, from the project root:
#   signoff sim signoff/pomelo.toml noise --corner tt
#   python3 benches/design/noise_shares.py build/signoff/pomelo.sim.noise/spec/noise/tt

import collections
import pathlib
import re
import shutil
import subprocess
import sys

run_folder = pathlib.Path(sys.argv[1])
work = pathlib.Path('build/noise_shares')
if work.exists():
    shutil.rmtree(work)
work.mkdir(parents=True)

# copy the deck and ask for the per-device summary
shutil.copy(run_folder / 'cells.spice', work / 'cells.spice')
shutil.copy('benches/design/.spiceinit', work / '.spiceinit')
deck = (run_folder / 'run.sp').read_text()
deck, count = re.subn(r'^(noise v\(voutp, voutn\) vsignal (?:dec|lin) \d+ \S+ \S+)$', r'\1 1', deck, flags=re.M)
if count != 1:
    sys.exit('noise_shares: the noise line of the deck was not found')
deck = deck.replace('echo "vn_in_uv = $&vn_in_uv"',
                    'echo "vn_in_uv = $&vn_in_uv"\nsetplot noise2\nprint all > integrated.txt', 1)
(work / 'run.sp').write_text(deck)
print('noise_shares: running ngspice in', work, flush=True)
result = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=work, capture_output=True, text=True)
if result.returncode != 0 or not (work / 'integrated.txt').exists():
    sys.exit('noise_shares: ngspice failed, see ' + str(work))

# name the extracted section 3 devices by the net on their gate
roles = {'pbias': 'sources', 'pcas': 'cascodes', 'pd': 'switches', 'pd_n': 'clamps',
         'inp': 'follower', 'inn': 'follower', 'gatep': 'feedback', 'gaten': 'feedback'}
section3 = {}
inside = False
for line in (work / 'cells.spice').read_text().splitlines():
    if line.startswith('.subckt pomelo_sect3 '):
        inside = True
    elif inside and line.startswith('.ends'):
        break
    elif inside and line.startswith('X') and 'cap_mim' not in line:
        fields = line.split()
        section3[fields[0].lower()] = roles.get(fields[2], 'other')

# read each device's integrated input noise
total = None
devices = {}
for line in (work / 'integrated.txt').read_text().splitlines():
    match = re.match(r'inoise_total(\.\S+)? = (\S+)$', line.strip())
    if not match:
        continue
    if match.group(1) is None:
        total = float(match.group(2))
    elif re.search(r'\.msky130_fd_pr__\w+$', match.group(1)):
        devices[match.group(1)[1:]] = float(match.group(2))
if total is None or not devices:
    sys.exit('noise_shares: no integrated noise in the summary')

# group by section and role
groups = collections.Counter()
for name, value in devices.items():
    path = re.sub(r'\.msky130_fd_pr__\w+$', '', name).replace('m.xdut.', '').split('.')
    path = [part for part in path if part not in ('xhalfp', 'xhalfn')]
    if path[0] == 'xbias':
        key = 'bias block'
    elif path[0] == 'xsect3' and path[1] in section3:
        key = 'section 3 ' + section3[path[1]]
    else:
        key = path[0].replace('xsect', 'section ') + ' ' + path[1][1:]
    groups[key] += value ** 2
rest = total ** 2 - sum(groups.values())
print('input noise %.1f uV rms, %.1f %% outside the transistors' % (1e6 * total, 100 * rest / total ** 2))
for key, value in groups.most_common():
    print('%-24s %5.1f %%  %6.1f uV' % (key, 100 * value / total ** 2, 1e6 * value ** 0.5))
