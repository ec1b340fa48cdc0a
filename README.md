# aegle-size

aegle-size sizes, draws and signs off a tunable operational transconductance amplifier (OTA) for
gm-C channel filters on the IHP SG13G2 process, with 3.3 V thick-oxide devices. The OTA follows
"A CMOS OTA for Voltage-Controlled Analog Signal Processing" (Van Horn and Geiger): an active
attenuator, a differential voltage amplifier, a source-coupled transconductance pair and Wilson
output mirrors. An npn13G2 bandgap biases it.

The first built cell is the differential active attenuator, ota_attenuator. Its sizes come from the
attenuator equation, derived in sympy from the drain currents of its two devices, and from device
tables of sg13_hv_nmos and sg13_hv_pmos swept in ngspice over the five process corners and three
temperatures. src/aegle_size/attenuator.py chooses B so that the tables give the target attenuation,
sets L for the leg current, and writes the netlist. The layout is
generated from the kit's pmosHV, ntap1 and ptap1 PCells and placed and routed with gdstk. The M1
halves sit in four n-wells in the order A B B A about the M2 row, M2P and M2N are interdigitated in
one VDD n-well, every row ends in dummy gates, and a ptap1 ring on VSS surrounds the cell.

The attenuator passes signoff's DRC, LVS and extraction, and its testbench runs on the extracted
netlist at the eleven corners of the specification. Its two rows, attenuation and
attenuator_full_scale, are stretch rows, which are printed and gate nothing. The binding rows belong
to the whole OTA, which is not built yet, so they stand open in signoff/pending with every other
unbuilt part, and the last line of `signoff run` is SIGNOFF OPEN. Nothing is signed off yet.

## 1. Commands

Two commands do all the set-up on a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make` | builds the embedded default design (design/ota.toml): Python environment, device tables, netlist, layout, and `signoff run signoff/ota.toml` |
| `make test` | builds the same, runs pytest, and runs `signoff run signoff/ota.toml` whole, failing when signoff fails |

The steps also run alone as `make setup`, `make tables`, `make netlist`, `make layout`,
`make pytest` and `make signoff`. Everything generated is written under build/. `make tables` sweeps
the devices into build/tables/ (one table per device, corner and temperature, currents,
conductances and capacitances per um of width at a 10 um reference finger) and writes
build/tables/gm_law.txt, which lists sqrt(10) gm(I/10) / gm(I) at two lengths and two inversion
levels over the eleven corners. It uses every core the process may run on, one ngspice thread each. The layout is drawn to
build/gds/ota_attenuator.gds with a picture in build/ota_attenuator.png.

Continuous integration runs `.ci/run`, which installs the system packages, calls `make test`,
prints each step's wall time, prints signoff/pending and prints the figures of every
specification row at each corner (build/signoff/ota/spec/values.csv).

### 1.1 Other designs

`make DESIGN=FILE` builds and signs off the design inputs in FILE instead of the default. Every
built file follows the content of the design file, so switching DESIGN, or editing the file, rebuilds
what depends on it, and a plain `make` afterwards rebuilds the default again. A design that the
sizing cannot serve stops the build with one line naming the file, the inputs and the reason, and
leaves no netlist in build/.

`signoff run signoff/ota.toml` judges whatever build/ holds, so run it through make, or after a
`make netlist layout` of the design meant. Its rebuilt check compares the committed netlists in
netlist/, which are the default design's, with the built ones. A design of one's own therefore keeps
its committed netlists in a folder of its own, named with VIEWS:

    make DESIGN=mine/ota.toml netlist
    mkdir -p mine/netlist && cp build/netlist/*.spice mine/netlist/
    make DESIGN=mine/ota.toml VIEWS=mine/netlist

The last command passes `-D views=mine/netlist` to signoff.

## 2. Tools

The project needs the following tools on the machine, with the ihp-sg13g2 kit under $PDK_ROOT
(default /opt/pdk).

| Tool | Used for |
|---|---|
| Python 3.11 | numpy, sympy, gdstk and pytest, installed into build/venv by `make setup` |
| ngspice | testbenches and the project's own simulations |
| KLayout | PCell generation (`klayout -zz`) and the layout picture |
| Magic, netgen | extraction and matching, called by signoff |
| signoff | the project's sign-off |

`signoff` is the project's sign-off. Only the last line SIGNOFF PASS of `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of open
items, and is not signed off. The locked limits signoff/ota.limits.toml and
signoff/bandgap.limits.toml are copies of the specification's files, made with

    cp ../shared/lock/signoff/ota.limits.toml ../shared/lock/signoff/bandgap.limits.toml signoff/

and `signoff lock` compares them with the originals. Faults named by the specification are
planted by signoff's faults check, each from a patch in tests/faults/ applied to a copy of the
project. The first, b_inverted, inverts B in the attenuator equation's ratio_b, and the equation's
tests must then fail on eta against ngspice. Every package that the project names is served
as named.

## 3. Layout of the repository

| Path | Contents |
|---|---|
| design/ | design inputs |
| src/aegle_size/ | design reader, device tables, attenuator equation, sizes and netlist, floorplan and layout, figure extraction, ngspice runs |
| netlist/ | generated netlists, committed with their generator named |
| benches/ | ngspice testbenches and their post-processing |
| layout/ | PCell generation and picture scripts for `klayout -zz` |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests, with the design inputs they use in tests/cases/ and fault patches in tests/faults/ |
| doc/ | design review table |
