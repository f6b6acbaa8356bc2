# iguana-ladder

iguana-ladder is a Python library of typed SKY130 layout primitives and, built from them, a
trimmable Gm-C integrator with a time constant of seconds for the temperature loop of a
lab-on-chip controller. A bulk-driven OTA of about 5 nA/V feeds two matched MOS current
splitters, which divide its output currents by 64 to about 1,800 under a 4-bit code, and an
output stage integrates the difference on a MIM capacitor. A nanoamp current reference built
from the same primitives will follow.

Every device is drawn by our own generators on sky130A at 1.8 V. Each primitive is a dataclass
with typed fields that writes its SPICE subcircuit, its GDS (through `klayout.db`) and its LEF.

## Status

Every primitive of the plan is built and signed off stand-alone, and so is the capacitor array
`cap_array`. The splitter has a schematic,
which CI's sign-off holds to the division rows through `benches/division.sp` until its layout
exists. The slave OTA has a schematic too, held to the linear-range row through `benches/ota.sp`.
The whole integrator has a schematic (`iguana_ladder.blocks.integrator`, doc/integrator.rst),
with its level shifters, output stage, code drivers, master-slave bias loop (`gm_bias`) and bias
distribution (`bias_dist`), which sign-off holds to the tau rows through `benches/tau.sp`, to the
temperature rows through `iguana_ladder.benches.temp`, to the supply row through `benches/supply.sp` and to
the capacitance row through the `mim` bench. Everything else of the specification is listed in `signoff/pending`, which CI prints on
every run.

| primitive | module | test cell | what it is |
| --- | --- | --- | --- |
| `MosFinger` | `iguana_ladder.primitives.mos` | `prim_mos`, `prim_mos_p` | nfet_01v8_lvt or pfet_01v8_lvt fingers on shared diffusion, gates contacted on one side, a tap at each end |
| `GuardRing` | `iguana_ladder.primitives.guard` | `prim_guard` | closed p+ substrate ring or n+ well ring around a box, contacted to met1 (the test cell, a `GuardPair`, puts a pfet in a well ring inside a substrate ring) |
| `LadderArray` | `iguana_ladder.primitives.ladder` | `prim_ladder_par`, `prim_ladder_r2r`, `prim_ladder_rows` | pfet_01v8_lvt units of one W and L in rows under one gate line, a dummy at each row end, in one n-well with its ring |
| `Mirror` | `iguana_ladder.primitives.mirror` | `prim_mirror` | ratioed mirror of either device, input and output units interdigitated about a common centroid, a dummy at each row end, diode-connected input |
| `CascodeMirror` | `iguana_ladder.primitives.mirror` | `prim_cascode` | a mirror row under a cascode row, with an option for a regulated output cascode whose gate is the port VC |
| `BulkPair` | `iguana_ladder.primitives.bulk_pair` | `prim_bulk_pair` | pfet_01v8_lvt pair in four n-wells (ABBA), each well an input with taps of its own, sources and gates shared, in a substrate ring |
| `MimArray` | `iguana_ladder.primitives.mim` | `prim_mim`, `prim_mim_dummy` | cap_mim_m3_1 units on one met3 bottom plate, top plates strapped on met4, optionally inside a ring of dummies whose plates are both tied to the bottom plate |

`iguana_ladder.sizing.division` takes a network as integer unit counts and returns its division
ratio as an exact fraction by nodal analysis in pseudo-conductances. A drawn W or L never enters
it. `iguana_ladder.sizing.mim` gives the capacitance of a drawn MIM array at a passive corner
from Ca and dw in the kit's own parameter files. The kit's combined model has no perimeter
term, so none is added unless a caller passes one. `iguana_ladder.sizing.matching` gives the
sigma of a mirror's ratio from the kit's mismatch cards and runs fixed-seed mismatch samples of
an extracted mirror; `make doc-matching` writes doc/mirror_matching.rst from both.

The design rules that the generators use are in `iguana_ladder/tech.py`, named as in the
kit's periphery rule manual.

## Commands

On a fresh machine of the project's kind, these two commands do all set-up (Debian and PyPI
packages by name) and then their work:

    make signoff    # builds every GDS, SPICE and LEF into build/ and signs off the block
    make test       # builds the views, then runs the tests, some of which extract test cells and run ngspice

`make build` writes the views (after the same set-up on a fresh machine), and `make clean` removes build/. Studies in studies/
have their own targets, which run ngspice on the kit's models: `make study-well-forward`, and
for the splitter `make study-splitter-r2r`, `make study-splitter`, `make study-splitter-headroom`,
`make study-splitter-ptat` and `make study-splitter-loops`, which write the tables under
doc/splitter/ that doc/splitter_study.rst discusses. They run ngspice in its HSPICE mode, as
sign-off does.
`make division-table` writes the splitter's exact division table from its unit counts,
`make division-start` the start values of the division bench from an operating point at tt, and
`make division-bench` the division bench from both (doc/division_bench.rst). The splitter's schematic is built with
the views (`iguana_ladder.blocks.splitter`), and `make mc SAMPLES=N` runs the division bench on
it over N fixed-seed mismatch samples through `signoff sim`. `make study-division-gmin` runs the
bench at two gmin values, and `studies/division_timing.py` times its runs.

For the OTA (`iguana_ladder.blocks.ota`, discussed in doc/ota_design.rst), `make ota-sizing`
sets the tail current for 5 nA/V from the kit's slope factors, `make tau-table` prints tau of
every code, and `make ota-bench` writes the Gm bench. `make ota-mismatch SAMPLES=N` runs that
bench over N mismatch samples. `make study-ota-corners`, `make study-ota-junction` and
`make study-ota-mismatch SAMPLES=N` write the tables under doc/ota/.

For the integrator, `make tau-start` writes the tau bench's start values at each corner and
input level, `make tau-bench` writes the bench, and `make tau-record` runs it at the three corners through
`signoff sim` and records its tau for the tests. `make tau-gmin` records tau at a tenfold finer gmin.
`make temp-start` and `make temp-record` do the same for the temperature bench (`iguana_ladder.benches.temp`),
and `make study-temp-models` runs it on both of the kit's model sets (doc/integrator/temp_models.rst).
`make supply-bench` and `make supply-record` write and record the supply bench, and `make
study-supply-blocks` splits its current by block (doc/integrator/supply.rst). `make
check-loop-margin` and `make check-loop-startup` check the master-slave loop's phase margin and its
start-up from zero current (doc/integrator/loop_checks.rst), and `make rcomp-table` tabulates R_comp
at each corner for the hand figure of tau. `make study-integrator-headroom` and
`make check-low-current` write doc/integrator/headroom.rst and doc/integrator/low_current.rst.

The offset of the two splitter sides is studied in doc/side_matching.rst, from the side-path
bench (`iguana_ladder.benches.side_path`). `make study-side-matching` samples it by device group,
and `make study-side-trim`, `make study-side-chop` and `make study-side-leakage` run the trim
(`iguana_ladder.blocks.trim`), the chopped sides and the leakage into the output drains. They
write the tables under doc/side_matching/ and take tens of minutes to hours, so CI does not run them.

## Sign-off

Sign-off needs the `signoff` command that is installed on the machine, with the kit in
`$PDK_ROOT` and the tools it calls (KLayout, Magic, Netgen and ngspice). The project configures
it in `signoff/integrator.toml`, which includes the specification's limits in
`signoff/integrator.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off.
While rows of the specification stand in `signoff/pending` the last line reads SIGNOFF OPEN.

## Layout

```
iguana_ladder/      tech table, geometry helpers, primitives, blocks, sizing, bench writers, view writer
benches/            the decks that sign-off runs, generated from iguana_ladder/benches
signoff/            sign-off configuration, the specification's limits, the pending list
studies/            ngspice decks behind the figures quoted in doc/
tests/              pytest cases; faults/ holds the patches that sign-off plants
doc/                design notes and the design review record
```
