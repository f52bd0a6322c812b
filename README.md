# suggestsar

suggestsar sizes fully differential charge-redistribution SAR ADCs on IHP SG13G2. It reads a
written specification, sizes each block from equations on device tables simulated with ngspice,
renders the SPICE netlists from Jinja2 templates and draws the layouts with laygo2 and klayout.db.
Its first design is sar8 (design hub8), the sensor hub's 8-bit 2 MS/s converter that must keep
working when the 1.2 V rail sags to 1.08 V.

## 1. Set-up

Two commands are needed on a fresh machine, run from the repository root. The first sizes and
draws hub8 from the embedded specification, the second runs the tests, the build and the sign-off.

    make hub8
    make check

The machine must provide the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, KLayout, Magic, Netgen,
Yosys, Icarus Verilog and the sign-off command `signoff`. `make` builds a Python 3.11 virtual
environment in `.venv` from pyproject.toml. `.ci/run` checks for the tools and calls `make check`.

## 2. Sign-off

The project is signed off by `signoff run signoff/sar8.toml`, a tool this project needs and does
not provide. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending with its reason, and the rows there are printed at the end
of `make check`. signoff/sar8.limits.toml is an exact copy of the locked specification.

## 3. Commands

The commands below are available now. The rest of the plan (the datasheet step) is listed in
signoff/pending until it is built.

| command | result |
|---|---|
| `suggestsar budget specs/hub_8b.toml [--json FILE]` | every allotment derived from the rows in one order (or taken from an [allot] override), each marked derived, default or set, the noise, mismatch and period split per corner, the sampling time constant split between switch and drivers, the cap_cmim unit side with what sets it, and the top-plate parasitic c_p a side predicted from the drawn array, the comparator's input and the sampling switch |
| `suggestsar bridge --coarse 4 --fine 4 [--parasitic CP --at X\|Y]` | exact steps of a bridge-capacitor DAC, unit and terminated bridge, and the weight errors of a grounded parasitic at X or Y (doc/bridge.rst) |
| `suggestsar trellis --weights 16,7,5,3,2,1,1 --vin 12.5 [--first-settle S \| --tau T --time T] [--sweep] [--plot FILE]` | the redundant search step by step: DAC levels and decisions, error, correction and tolerance of a wrong decision, redundancy of every step, code against the ideal code, and a sweep of the range (doc/trellis.rst) |
| `suggestsar trellis --check build/hub8/sizes.json` | the design's weights against its settling budget at every corner; exits 1 naming a step whose settling error exceeds its redundancy or whose weight is odd |
| `suggestsar size specs/hub_8b.toml --out build/hub8 [--workers N]` | sizes.json with the weights, their redundancy, carry codes, settling budget and the common mode of every comparison, the comparator's predictions per corner and crossing from equations and from the transient of its drawn and extracted cell, the wiring capacitance of its nodes, the cap_cmim unit with what set it, c_p predicted again with the sized comparator's input, and the arrays' groups and grid, sar8_bootsw chosen by the seeded optuna search on the sampling bench (the same with any number of workers) with its figures at every corner and crossing, predictions.toml, goals.toml, sar8_bootsw_study.json, sar8_comp.spice, sar8_cdac.spice, sar8_bootsw.spice and sar8_correct.v (doc/comp_sizing.rst, doc/trellis.rst, doc/cdac.rst, doc/bootsw.rst) |
| `suggestsar layout build/hub8` | GDS, LEF and PNG of sar8_comp and sar8_cdac |
| `python -m suggestsar.netlist.render build/hub8` | sar8_cdac.spice again from the weight table in sizes.json |
| `python -m suggestsar.layout.rules FILE.gds [--only RULE]` | the project's own checks: LU.b (latchup), wide-line spacing (wide), the CDAC dummy ring (ring) and each weight's centroid (centroid) |
| `python -m suggestsar.characterise.extracted build/signoff/sar8/netlists/sar8_cdac.spice --sizes build/hub8/sizes.json` | every bottom-plate group of the extracted arrays (units, model capacitance, wiring to the top plate, excess) and the top-plate parasitic per side and corner (doc/cdac.rst) |
| `python -m suggestsar.characterise.agreement build/hub8/predictions.toml build/signoff/sar8 --sizes build/hub8/sizes.json --pending signoff/pending` | each prediction against the extracted figure of the last sign-off run, within a factor of 1.5 and with the same worst and best corner, including the spread of DNL and INL and the capacitances over the linearity bench's samples |
| `make loop-draft` | the draft conversion loop at tt and ss: solver settings against a 0.02 ns, trtol=1 reference, the compressed span against whole 500 ns periods, and P, the CPU cost of one conversion (benches/loop_draft, outside CI, doc/loop_cost.rst) |

The comparator is sized by equations on device tables that ngspice writes for each corner. Each
candidate that the equations choose is drawn by the layout generator and extracted by Magic, the
wiring capacitance of its nodes goes into the equations, and its decision delay is simulated on the
extracted netlist at the corners and at the crossings ss cold and ff hot (1.08 V). The search is
repeated until the drawn delay meets the allotment. The chosen cell's energy of a flipping and of a
holding decision is simulated the same way, and a figure whose equations miss the transient by more
than a factor of 1.5 is printed and stays on signoff/pending. benches/comp_delay holds the delay of
the cell that signoff extracts against the allotment in `signoff run`. benches/comp_offset measures the
offset at both common-mode ends on the kit's mismatch samples, outside CI (doc/comp_offset.rst).

benches/sampling measures sar8_bootsw on the arrays in `signoff run`: on-resistance, settling of a full-scale step, the SNDR of a sampled sine, droop, charge injection and the voltage stress of every device, each held by a goal whose bound `size` writes into goals.toml (doc/bootsw.rst).

benches/linearity measures the dnl and inl rows in `signoff run`. On each of 40 mismatch samples a corner it reads every group's capacitance from the extracted arrays in one ngspice deck, then converts a ramp through the behavioural loop with the design's weights (doc/cdac.rst).

`budget` reads the cap_cmim model, its mismatch coefficient, the MIM floor (MIM.a and MIM.f), the
nominal coefficients of the Magic extraction rules and the slow stdcell Liberty from the kit at run
time, and predicts c_p from the drawn array's top plate, the comparator's input and the sampling
switch (doc/budget.rst). A specification needs only its
converter, supply, corners and rows; an [allot] entry overrides one derived value, and a value
that cannot meet the rows or leaves nothing for the shares it feeds is refused. `make check` runs the agreement step after the sign-off, and
a prediction that misses stays on signoff/pending with its two numbers.

Every command exits with 0 when done, 1 when one of its checks fails and 2 on bad input or a
missing tool.

## 4. Repository

| folder | contents |
|---|---|
| src/suggestsar | the tool: spec, core equations, sim, sizing, netlist, layout, characterise |
| specs | hub_8b.toml, the hub's specification |
| benches | ngspice benches run by signoff's spec check (comp_noise, comp_delay, linearity, sampling), and studies run outside CI (comp_offset, decision_step, loop_draft) |
| signoff | sar8.toml, the locked sar8.limits.toml, pending |
| designs/hub8 | committed small views, held equal to build/hub8 by signoff's rebuilt check |
| tests | pytest; tests/cases holds own inputs, tests/faults deliberate test bugs |
| doc | design review table and block notes |
