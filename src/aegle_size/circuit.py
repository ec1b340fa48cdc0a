# ==============================================================================
# circuit.py : table-based operating point and small-signal network
# ==============================================================================
#
# Every device current comes from the device tables, so the operating point
# is the tables' own prediction of what ngspice will find. Cases (inputs,
# bias currents, output voltage) are solved side by side as one batch.

import numpy as np

GMIN         = 1e-12      # S from every node to VSS, for a defined matrix
MAX_STEP_V   = 0.2        # Newton step limit per node
TOLERANCE_A  = 1e-9
TOLERANCE_V  = 1e-7
ITERATIONS   = 400
DAMPING_AFTER = 40
QUANTITIES   = ("id", "gm", "gds", "gmb", "vdsat", "vth", "cgg", "cgs", "cgd", "cdd", "cdg", "cds",
                "css", "csg", "csd", "cgsol", "cgdol", "cjs", "cjd")
AVT_MV_UM    = {"nmos": 7.0, "pmos": 4.5}


class CircuitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Device model at one length
# ------------------------------------------------------------------------------
class Model:
    """A device table cut at one length; look-ups are vectorised and clipped.

    The clip keeps every bias on the table. A device driven off it (negative
    Vds in a sweep) reads the edge value, and its margin shows the fault.
    """

    def __init__(self, table, length_um):
        lengths = table.lengths
        if not lengths[0] - 1e-9 <= length_um <= lengths[-1] + 1e-9:
            raise CircuitError(f"{table.name}: L = {length_um:g} um is off the table")
        inverse = 1 / lengths[::-1]
        index = int(np.clip(np.searchsorted(inverse, 1 / length_um, side="right") - 1, 0, len(inverse) - 2))
        weight = float(np.clip((1 / length_um - inverse[index]) / (inverse[index + 1] - inverse[index]), 0, 1))
        low, high = len(lengths) - 1 - index, len(lengths) - 2 - index
        self.data = np.stack([(1 - weight) * table.data[name][low] + weight * table.data[name][high]
                              for name in QUANTITIES])
        self.vsb = table.axes["vsb"]
        self.vgs = table.axes["vgs"]
        self.vds = table.axes["vds"]
        self.name = f"{table.name} L={length_um:g}"

    @staticmethod
    def _locate(grid, value):
        value = np.clip(value, grid[0], grid[-1])
        index = np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2)
        weight = (value - grid[index]) / (grid[index + 1] - grid[index])
        return index, weight

    def lookup(self, vgs, vds, vsb):
        """Every quantity at once, shape (len(QUANTITIES), *bias shape), per um."""
        i, wi = self._locate(self.vsb, vsb)
        j, wj = self._locate(self.vgs, vgs)
        k, wk = self._locate(self.vds, vds)
        total = 0
        for di, fi in ((0, 1 - wi), (1, wi)):
            for dj, fj in ((0, 1 - wj), (1, wj)):
                for dk, fk in ((0, 1 - wk), (1, wk)):
                    total = total + self.data[:, i + di, j + dj, k + dk] * (fi * fj * fk)
        return total


class Models:
    """Models of one corner, made once per length."""

    def __init__(self, device_tables, process, temp):
        self.tables = {kind: device_tables.get(kind, process, temp) for kind in ("nmos", "pmos")}
        self.cache = {}

    def get(self, kind, length_um):
        key = (kind, round(length_um, 6))
        if key not in self.cache:
            self.cache[key] = Model(self.tables[kind], length_um)
        return self.cache[key]


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------
class Network:
    """Devices on named nets; fixed nets are held by sources, the rest solved.

    rows are (path, kind, drain, gate, source, bulk, size) as ota.flat() gives.
    wells maps a net to its n-well capacitance in F, added to VSS.
    """

    def __init__(self, rows, fixed, models, wells=None):
        self.rows = rows
        self.fixed = list(fixed)
        nets = []
        for row in rows:
            for net in row[2:6]:
                if net not in nets and net not in self.fixed:
                    nets.append(net)
        self.free = nets
        self.nets = self.free + self.fixed
        self.index = {net: number for number, net in enumerate(self.nets)}
        self.models = [models.get(row[1], row[6].l_um) for row in rows]
        self.widths = np.array([row[6].w_um for row in rows])
        self.terminals = np.array([[self.index[net] for net in row[2:6]] for row in rows])
        self.signs = np.array([1.0 if row[1] == "nmos" else -1.0 for row in rows])
        self.wells = wells or {}
        for model in self.models:
            if not (np.array_equal(model.vsb, self.models[0].vsb) and np.array_equal(model.vgs, self.models[0].vgs)
                    and np.array_equal(model.vds, self.models[0].vds)):
                raise CircuitError(f"{model.name}: bias axes differ from {self.models[0].name}")
        # devices, vsb, vgs, vds, quantities
        self.stacked = np.stack([np.moveaxis(model.data, 0, -1) for model in self.models])
        # voltages are read as they are, the rest per um of width
        self.scale = np.where(np.isin(QUANTITIES, ("vdsat", "vth"))[None, :], 1.0, self.widths[:, None])

    # --------------------------------------------------------------------------
    # Device biases and quantities
    # --------------------------------------------------------------------------
    def evaluate(self, voltages):
        """Quantities of every device, shape (devices, quantities, cases), in amperes and farads.

        Biases are magnitudes: an nmos reads vgs, vds, vsb and a pmos vsg, vsd, vbs.
        """
        vgs, vds, vsb = self.biases(voltages)
        first = self.models[0]
        i, wi = Model._locate(first.vsb, vsb)
        j, wj = Model._locate(first.vgs, vgs)
        k, wk = Model._locate(first.vds, vds)
        device = np.arange(len(self.models))[:, None]
        sides = []
        for dj in (0, 1):
            side = 0
            for di, fi in ((0, 1 - wi), (1, wi)):
                for dk, fk in ((0, 1 - wk), (1, wk)):
                    side = side + self.stacked[device, i + di, j + dj, k + dk] * (fi * fk)[..., None]
            sides.append(side)
        low, high = sides
        total = low * (1 - wj[..., None]) + high * wj[..., None]

        # The drain current follows a cubic between gate points, matched to
        # the tabulated gm at both, because a straight line between 50 mV
        # points bends the transfer by several percent in moderate inversion
        step = first.vgs[1] - first.vgs[0]
        current, slope = QUANTITIES.index("id"), QUANTITIES.index("gm")
        t = wj
        total[..., current] = ((2 * t ** 3 - 3 * t ** 2 + 1) * low[..., current]
                               + (t ** 3 - 2 * t ** 2 + t) * step * low[..., slope]
                               + (3 * t ** 2 - 2 * t ** 3) * high[..., current]
                               + (t ** 3 - t ** 2) * step * high[..., slope])
        return np.moveaxis(total, 2, 1) * self.scale[:, :, None]

    def biases(self, voltages):
        """(vgs, vds, vsb) magnitudes of every device, each (devices, cases)."""
        drain, gate, source, bulk = (voltages[:, self.terminals[:, t]].T for t in range(4))
        sign = self.signs[:, None]
        return sign * (gate - source), sign * (drain - source), sign * (source - bulk)

    def stamps(self, values):
        """Current leaving each net and the conductance matrix, per case."""
        cases = values.shape[2]
        size = len(self.nets)
        current = np.zeros((cases, size))
        matrix = np.zeros((cases, size, size))
        q = {name: values[:, QUANTITIES.index(name)] for name in ("id", "gm", "gds", "gmb")}
        for number in range(len(self.rows)):
            drain, gate, source, bulk = self.terminals[number]
            # Current into the drain and out of the source, whatever the kind;
            # its derivatives in the node voltages read the same for both kinds
            flowing = self.signs[number] * q["id"][number]
            gm, gds, gmb = q["gm"][number], q["gds"][number], q["gmb"][number]
            current[:, drain] += flowing
            current[:, source] -= flowing
            for net, value in ((gate, gm), (drain, gds), (source, -(gm + gds + gmb)), (bulk, gmb)):
                matrix[:, drain, net] += value
                matrix[:, source, net] -= value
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
            values = self.evaluate(voltages)
            current, matrix = self.stamps(values)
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
        which are not reciprocal, then its overlaps and junctions.
        """
        cases = values.shape[2]
        size = len(self.nets)
        matrix = np.zeros((cases, size, size))
        c = {name: values[:, QUANTITIES.index(name)] for name in QUANTITIES if name.startswith("c")}
        for number in range(len(self.rows)):
            drain, gate, source, bulk = self.terminals[number]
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
                                         (source, bulk, c["cjs"][number]), (drain, bulk, c["cjd"][number])):
                if first == second:
                    continue
                matrix[:, first, first] += value
                matrix[:, second, second] += value
                matrix[:, first, second] -= value
                matrix[:, second, first] -= value
        for net, value in self.wells.items():
            if net in self.index:
                matrix[:, self.index[net], self.index[net]] += value
        return matrix
