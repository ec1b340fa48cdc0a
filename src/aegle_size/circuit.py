# ==============================================================================
# circuit.py : table-based operating point and small-signal network
# ==============================================================================
#
# Every device current comes from the device tables, so the operating point
# is the tables' own prediction of what ngspice will find. Cases (inputs,
# bias currents, output voltage) are solved side by side as one batch.

import numpy as np

from . import resistor, tables

GMIN         = 1e-12      # S from every node to VSS, for a defined matrix
MAX_STEP_V   = 0.2        # Newton step limit per node
TOLERANCE_A  = 1e-9
TOLERANCE_V  = 1e-7
ITERATIONS   = 400
DAMPING_AFTER = 40
QUANTITIES   = tables.SLOTS
VOLTAGES     = ("vdsat", "vth")
SENSITIVITIES = tables.DERIVED


class CircuitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Device models of one corner
# ------------------------------------------------------------------------------
class Models:
    """Table cuts of one corner, made once per length and finger width in a process.

    A cut reads its device at every bias with the look-up of the tables. A
    device driven off the grid (negative Vds in a sweep) carries its current
    on by its edge slopes, and its margin shows the fault.
    """

    def __init__(self, device_tables, process, temp):
        self.tables = {kind: device_tables.get(kind, process, temp) for kind in ("nmos", "pmos")}
        self.temp = temp

    def resistor(self, size):
        """(resistance in ohm, capacitance of each end in F) of an rppd at this corner's temperature.

        The MOS corners name no resistor corner, so the sheet resistance is
        the kit's typical one at every corner.
        """
        try:
            values = resistor.card()
            return (resistor.resistance(size.finger_um, size.l_um, self.temp, values),
                    resistor.end_capacitance(size.finger_um, size.l_um, values))
        except resistor.ResistorError as error:
            raise CircuitError(str(error)) from None

    def get(self, kind, length_um, finger_um=tables.WIDTH_UM):
        try:
            return self.tables[kind].cut(length_um, finger_um)
        except tables.TableError as error:
            raise CircuitError(str(error)) from None


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------
STACKS = {}
STACK_CACHE = 4


def stacked(cuts):
    """The distinct cuts of a network's devices as one array (cuts, vsb, vgs, vds, slots),
    and the position of each device's cut in it.

    Every bench of a sizing has the same devices, so the last few arrays are
    kept rather than copied again.
    """
    keys = [cut.key for cut in cuts]
    distinct = list(dict.fromkeys(keys))
    if tuple(distinct) not in STACKS:
        if len(STACKS) >= STACK_CACHE:
            STACKS.pop(next(iter(STACKS)))
        data = {cut.key: cut.data for cut in cuts}
        STACKS[tuple(distinct)] = np.stack([data[key] for key in distinct])
    return STACKS[tuple(distinct)], np.array([distinct.index(key) for key in keys])


KINDS = ("nmos", "pmos")
RESISTORS = ("rppd",)


def check_row(number, row):
    """A device row must name its kind, four nets and a drawn size."""
    try:
        path, kind, drain, gate, source, bulk, size = row
    except (TypeError, ValueError):
        raise CircuitError(f"device {number}: {row!r} is not (path, kind, drain, gate, source, bulk, size)") from None
    if kind not in KINDS + RESISTORS:
        raise CircuitError(f"{path}: kind {kind!r} is not one of {', '.join(KINDS + RESISTORS)}")
    for name, net in zip(("drain", "gate", "source", "bulk"), (drain, gate, source, bulk)):
        if not isinstance(net, str) or not net.strip():
            raise CircuitError(f"{path}: {name} net {net!r} is not a name")
    try:
        sound = (size.finger_um > 0 and size.l_um > 0 and isinstance(size.fingers, int) and size.fingers >= 1)
    except (AttributeError, TypeError):
        sound = False
    if not sound:
        raise CircuitError(f"{path}: size {size!r} is not a drawn device")


class Network:
    """Devices on named nets; fixed nets are held by sources, the rest solved.

    rows are (path, kind, drain, gate, source, bulk, size) as ota.flat() gives;
    an rppd row is (path, "rppd", end, end, substrate, substrate, size), with
    the drawn width as its finger width. wells maps a net to its n-well
    capacitance in F, added to VSS.
    """

    def __init__(self, rows, fixed, models, wells=None):
        for number, row in enumerate(rows):
            check_row(number, row)
        self.resistors = [row for row in rows if row[1] in RESISTORS]
        rows = [row for row in rows if row[1] in KINDS]
        if not rows:
            raise CircuitError("a network needs at least one transistor")
        self.rows = rows
        self.fixed = list(fixed)
        nets = []
        for row in rows + self.resistors:
            for net in row[2:6]:
                if net not in nets and net not in self.fixed:
                    nets.append(net)
        self.free = nets
        self.nets = self.free + self.fixed
        self.index = {net: number for number, net in enumerate(self.nets)}
        self.models = []
        for row in rows:
            try:
                self.models.append(models.get(row[1], row[6].l_um, row[6].finger_um))
            except CircuitError as error:
                raise CircuitError(f"{row[0]}: {error}") from None
        self.widths = np.array([row[6].w_um for row in rows])
        # drain and source factors on the single finger's junctions
        self.junctions = np.empty((len(rows), 2))
        for number, row in enumerate(rows):
            try:
                self.junctions[number] = tables.junction_scale(row[1], row[6].fingers, row[6].finger_um, row[6].l_um)
            except tables.TableError as error:
                raise CircuitError(f"{row[0]}: {error}") from None
        self.terminals = np.array([[self.index[net] for net in row[2:6]] for row in rows])
        self.signs = np.array([1.0 if row[1] == "nmos" else -1.0 for row in rows])
        self.wells = wells or {}
        for model in self.models:
            if not (np.array_equal(model.vsb, self.models[0].vsb) and np.array_equal(model.vgs, self.models[0].vgs)
                    and np.array_equal(model.vds, self.models[0].vds)):
                raise CircuitError(f"{model.name}: bias axes differ from {self.models[0].name}")
        self.stacked, self.cut_of = stacked(self.models)
        # each resistor as (end, end, substrate, conductance, capacitance of each end)
        self.linear = []
        for row in self.resistors:
            ohms, farads = models.resistor(row[6])
            self.linear.append((self.index[row[2]], self.index[row[3]], self.index[row[4]], 1.0 / ohms, farads))
        # voltages and sensitivities are read as they are, the rest per um of width
        plain = np.isin(QUANTITIES, VOLTAGES + SENSITIVITIES)
        self.scale = np.where(plain[None, :], 1.0, self.widths[:, None])

    # --------------------------------------------------------------------------
    # Device biases and quantities
    # --------------------------------------------------------------------------
    def evaluate(self, voltages, conductance=True):
        """Quantities of every device, shape (devices, quantities, cases), in amperes and farads.

        Biases are magnitudes: an nmos reads vgs, vds, vsb and a pmos vsg, vsd, vbs.
        Without conductance gds is the slope of the interpolated current, for a Newton step.
        """
        vgs, vds, vsb = self.biases(voltages)
        first = self.models[0]
        gather = lambda i, j, k, slot=slice(None): self.stacked[self.cut_of.reshape((-1,) + (1,) * (i.ndim - 1)),
                                                                i, j, k, slot]
        total = tables.interpolate(gather, first.vsb, first.vgs, first.vds, vsb, vgs, vds, conductance)
        return np.moveaxis(total, 2, 1) * self.scale[:, :, None]

    def biases(self, voltages):
        """(vgs, vds, vsb) magnitudes of every device, each (devices, cases)."""
        drain, gate, source, bulk = (voltages[:, self.terminals[:, t]].T for t in range(4))
        sign = self.signs[:, None]
        return sign * (gate - source), sign * (drain - source), sign * (source - bulk)

    def stamps(self, values, voltages=None):
        """Current leaving each net and the conductance matrix, per case.

        A network with resistors needs the node voltages for their currents.
        """
        cases = values.shape[2]
        size = len(self.nets)
        q = {name: values[:, QUANTITIES.index(name)] for name in ("id", "gm", "gds", "gmb")}
        drain, gate, source, bulk = self.terminals.T

        # Current into the drain and out of the source, whatever the kind;
        # its derivatives in the node voltages read the same for both kinds
        flowing = self.signs[:, None] * q["id"]
        current = np.zeros((size, cases))
        np.add.at(current, drain, flowing)
        np.add.at(current, source, -flowing)

        gm, gds, gmb = q["gm"], q["gds"], q["gmb"]
        columns = np.concatenate([gate, drain, source, bulk])
        slopes = np.concatenate([gm, gds, -(gm + gds + gmb), gmb])
        matrix = np.zeros((size, size, cases))
        np.add.at(matrix, (np.tile(drain, 4), columns), slopes)
        np.add.at(matrix, (np.tile(source, 4), columns), -slopes)
        current, matrix = current.T, np.moveaxis(matrix, 2, 0)
        if self.linear and voltages is None:
            raise CircuitError("the currents of a network with resistors need its node voltages")
        for first, second, _, conductance, _ in self.linear:
            flowing = conductance * (voltages[:, first] - voltages[:, second])
            current[:, first] += flowing
            current[:, second] -= flowing
            matrix[:, first, first] += conductance
            matrix[:, second, second] += conductance
            matrix[:, first, second] -= conductance
            matrix[:, second, first] -= conductance
        return current, matrix

    # --------------------------------------------------------------------------
    # DC operating point
    # --------------------------------------------------------------------------
    def solve(self, fixed_values, injected, guess):
        """Node voltages of every case.

        fixed_values maps each fixed net to an array of case voltages;
        injected maps a free net to the current pushed into it; guess maps
        each free net to a start voltage (scalar or array).
        """
        cases = len(next(iter(fixed_values.values())))
        voltages = np.zeros((cases, len(self.nets)))
        for net, value in fixed_values.items():
            voltages[:, self.index[net]] = value
        for net in self.free:
            voltages[:, self.index[net]] = guess[net]
        source = np.zeros((cases, len(self.free)))
        for net, value in injected.items():
            source[:, self.index[net]] = value
        count = len(self.free)

        for iteration in range(ITERATIONS):
            values = self.evaluate(voltages, conductance=False)
            current, matrix = self.stamps(values, voltages)
            residual = current[:, :count] - source + GMIN * voltages[:, :count]
            jacobian = matrix[:, :count, :count] + GMIN * np.eye(count)
            step = np.linalg.solve(jacobian, -residual[..., None])[..., 0]
            largest = np.max(np.abs(step), axis=1, keepdims=True)
            step *= np.minimum(1.0, MAX_STEP_V / np.maximum(largest, 1e-30))
            # The look-up is piecewise linear, so Newton can cycle between two
            # cells; later steps are damped to settle it
            step *= 0.5 ** (iteration // DAMPING_AFTER)
            voltages[:, :count] += step
            if np.max(np.abs(residual)) < TOLERANCE_A and np.max(largest) < TOLERANCE_V:
                return voltages
        worst = int(np.argmax(np.max(np.abs(residual), axis=1)))
        raise CircuitError(f"no operating point after {ITERATIONS} Newton steps "
                           f"(case {worst}, residual {np.max(np.abs(residual[worst])):.3g} A)")

    def voltage(self, voltages, net):
        return voltages[:, self.index[net]]

    # --------------------------------------------------------------------------
    # Small signal
    # --------------------------------------------------------------------------
    def capacitance(self, values):
        """Capacitance matrix of every case over all nets, in F.

        Each device adds its intrinsic charge derivatives, dQ(terminal)/dV(terminal),
        which are not reciprocal, then its overlaps and junctions. The junctions
        are those of its drawn fingers, which share their inner diffusions.
        """
        cases = values.shape[2]
        size = len(self.nets)
        matrix = np.zeros((cases, size, size))
        c = {name: values[:, QUANTITIES.index(name)] for name in QUANTITIES if name.startswith("c")}
        for number in range(len(self.rows)):
            drain, gate, source, bulk = self.terminals[number]
            drain_factor, source_factor = self.junctions[number]
            cgb = c["cgg"][number] - c["cgs"][number] - c["cgd"][number]
            cdb = c["cdd"][number] - c["cdg"][number] - c["cds"][number]
            csb = c["css"][number] - c["csg"][number] - c["csd"][number]
            terminals = ((gate, "g"), (drain, "d"), (source, "s"))
            # stamped terminal by terminal, since two terminals may share a net
            table = {
                "g": ((gate, c["cgg"][number]), (drain, -c["cgd"][number]), (source, -c["cgs"][number]), (bulk, -cgb)),
                "d": ((gate, -c["cdg"][number]), (drain, c["cdd"][number]), (source, -c["cds"][number]), (bulk, -cdb)),
                "s": ((gate, -c["csg"][number]), (drain, -c["csd"][number]), (source, c["css"][number]), (bulk, -csb)),
            }
            for row_net, key in terminals:
                for column_net, value in table[key]:
                    matrix[:, row_net, column_net] += value
                    # the bulk's charge balances the other three
                    matrix[:, bulk, column_net] -= value
            for first, second, value in ((gate, source, c["cgsol"][number]), (gate, drain, c["cgdol"][number]),
                                         (source, bulk, c["cjs"][number] * source_factor),
                                         (drain, bulk, c["cjd"][number] * drain_factor)):
                if first == second:
                    continue
                matrix[:, first, first] += value
                matrix[:, second, second] += value
                matrix[:, first, second] -= value
                matrix[:, second, first] -= value
        for first, second, substrate, _, farads in self.linear:
            for end in (first, second):
                if end != substrate:
                    matrix[:, end, end] += farads
                    matrix[:, substrate, substrate] += farads
                    matrix[:, end, substrate] -= farads
                    matrix[:, substrate, end] -= farads
        for net, value in self.wells.items():
            if net in self.index:
                matrix[:, self.index[net], self.index[net]] += value
        return matrix
