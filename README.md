# Niltra

Niltra sizes and builds a wideband transimpedance amplifier on IHP SG13G2 whose feedback resistor is a switched resistor. Two sg13_hv_nmos triode elements take turns in the feedback path while the idle one is retuned by a switched-capacitor pretune loop until C_u R_FET = 1/f_c, so the transimpedance follows a capacitor and a clock instead of a sheet resistance. The repository holds the sizing tool (`niltra`, Python) and the block (`sr_tia`), from the sizing point in `design/sr_tia.yaml` to netlists, layout and sign-off.

`sr_cell`, one switched-resistor element, is built to layout and signed off as a cell. `tia_core`, the amplifier around it, and `cap_array`, C_u and C_F as equal units, are built as schematics and held by the core bench (`benches/core_ac.sp`) at the specification's corners. `clockgen`, the phase generator, frame and period rings and swap decoder, is built as a schematic and held by its own benches (`benches/clockgen.sp`, and `benches/ring.sp` from two power-up states of the period ring outside its cycle, described in `doc/clockgen.rst`). `pretune`, the loop that tunes an element, is built as a schematic (`doc/pretune.rst`). The block `sr_tia` joins them on its six ports and is held as a schematic by the ac and lock benches (`benches/ac.sp`, `benches/lock.sp`, described in `doc/sr_tia.rst`) at the corners and, for the lock rows, over 40 mismatch samples, and by `benches/lock_ring.sp`, the lock bench with the period ring and SEL preset, once from a ring state outside the cycle at tt and once with B in the TIA first, which reads B in steady state at the three corners. What is not built or not met yet is listed in `signoff/pending`.

## Setting up and running

On a fresh machine of the project's kind, from the repository root:

| command | what it does |
| --- | --- |
| `make signoff` | installs what is missing, builds every netlist and layout from source into `build/` and runs the sign-off |
| `make test` | installs what is missing and runs the tests |

Both commands create a Python environment in `.venv` from `requirements.txt` and install the Debian packages that `.ci/install` names when they are missing. CI runs both, and also `make tables`, which prints the sizing tool's tables (`niltra triode`, `hbt`, `pretune` with its lock-error prediction, `hold`, `paper`, `predict` and `compare`, described in `doc/niltra.rst` and `doc/pretune.rst`), and after the sign-off `make compare-block`, which sets the tool's bandwidth, noise, transimpedance and lock-error predictions beside the ac and lock figures of the block. At the end CI prints the time of every bench run and its own time with the core count. On 2026-12-23 a whole `.ci/run` on a clean clone of commit 48863eb held to 2 cores (`taskset -c 0,1`) took 1653 s, one of commit 59b95b1 took 2237 s, one of commit 08974b8 took 2186 s and one of commit 69da557, the first with the offset servo, took 2370 s. On the machine of 2026-12-24 (AMD EPYC), one of commit 58f0a85, with the ring and lock_ring benches, took 3511 s. A run of the lock bench took 81.7 s (tt), 78.8 s (slow) and 80.8 s (fast) of one core on the netlist of commit 69da557, with the offset servo in pretune and clockgen at 175 devices, each measured once on a pinned core on 2026-12-23, against the budget of 90 s, and its 43 runs are most of the sign-off's time. On the machine of 2026-12-24 (AMD EPYC, 8 cores), measured once each side by side on pinned cores 6 and 7 with farm-bench, the lock bench at tt took 135.5 s and `benches/lock_ring.sp` at tt from 01010, when it still ended at 74 periods, 122.0 s of one core, with 62653 and 61401 Newton iterations; that miss of the budget is listed in `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which is part of the machine image. `make signoff` calls `signoff run signoff/sr_tia.toml`. Only a last line of SIGNOFF PASS means the block is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which also lists every cell, bench, view and tool module not built yet.

The specification is `signoff/sr_tia.limits.toml`, a copy of the locked file that `signoff` compares on every run.

## Tools and packages

| tool | use |
| --- | --- |
| ngspice 45 | simulation with the kit's models (PDK=ihp-sg13g2) |
| KLayout | the kit's SG13_dev PCells (`klayout -zz`) and the `klayout.db` module |
| Magic, Netgen | used by `signoff` for extraction and LVS |
| Python packages | numpy, scipy, Jinja2, PyYAML, laygo2 0.6.9, klayout, pytest, pinned in `requirements.txt` |

laygo2 imports matplotlib when it loads, so matplotlib is pinned as well.

## Layout

| path | contents |
| --- | --- |
| `design/sr_tia.yaml` | sizing point (um, pF), laid out |
| `design/sr_tia_1k.yaml` | second sizing point at R_F = 1 kohm, simulated only |
| `niltra/` | sizing reader, netlist renderer, layout technology and generators |
| `niltra/templates/` | Jinja2 templates of the cell netlists |
| `layout/pcell_templates.py` | KLayout script that instantiates the PCells and records their size and pins |
| `layout/tech/` | own laygo2 technology and the generated device templates |
| `benches/` | ngspice testbenches that `signoff` runs |
| `signoff/` | sign-off configuration, specification and pending list |
| `study/` | characterisation studies with their decks and reports |
| `doc/` | cell descriptions and the design review table |
