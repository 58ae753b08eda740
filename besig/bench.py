from dataclasses import dataclass, field

import numpy as np

from besig import BesigError
from besig.arcs import OTHER
from besig import spice


DISABLE = "three_state_disable"
ENABLE = "three_state_enable"
# the end level of a disable delay, as a share of the driven current
END_FRACTION = 0.1


@dataclass
class Case:
    """One arc in one side state: the related pin moves, the side pins hold.

    edges maps each input edge that the case runs to the output's Liberty edge.
    """
    arc: dict
    state: dict
    inputs: list
    edges: dict = None

    def __post_init__(self):
        if self.edges is None:
            positive = self.arc["timing_sense"] == "positive_unate"
            self.edges = {e: e if positive else OTHER[e] for e in ("rise", "fall")}

    @property
    def name(self):
        levels = "".join(f"_{p}{v}" for p, v in sorted(self.state.items()))
        return f"{self.arc['name']}{levels}"

    @property
    def kind(self):
        return self.arc["timing_type"]

    @property
    def input_edges(self):
        return list(self.edges)

    @property
    def output_edges(self):
        return list(self.edges.values())

    def output_edge(self, input_edge):
        if input_edge not in self.edges:
            raise BesigError(f"{self.name} has no {input_edge} input edge")
        return self.edges[input_edge]

    def template(self, step):
        """The deck block of one point: a disable arc is timed on the current of a held output."""
        if self.kind == DISABLE:
            return {"point": "disable_point.sp", "sensitivity": "disable_sensitivity_point.sp"}[step]
        return {"point": "delay_point.sp", "sensitivity": "sensitivity_point.sp"}[step]

    def stimulus(self):
        lines = [f"vin {self.arc['related_pin'].lower()} 0 pulse(0 0 0 1e-12 1e-12 1 2)"]
        for pin in self.inputs:
            if pin == self.arc["related_pin"]:
                continue
            level = self.state.get(pin, 0)
            lines.append(f"v_{pin.lower()} {pin.lower()} 0 dc <<level_{level}>>")
        return "\n".join(lines)

    def output_load(self, vdd):
        out = self.arc["pin"].lower()
        if self.kind == DISABLE:
            return f"vhold {out} 0 dc {spice.number(vdd / 2)}"
        return f"cload {out} 0 1f"

    def initial(self, vdd):
        """An enabled output starts at the rail opposite the one it is driven to."""
        if self.kind != ENABLE:
            return "* no initial condition"
        (edge,) = self.output_edges
        return f".ic v({self.arc['pin'].lower()})={0 if edge == 'rise' else spice.number(vdd)}"


@dataclass
class Point:
    key: str
    slew: float
    load: float
    input_edge: str


@dataclass
class Context:
    cell: dict
    corner: object
    header: dict
    models: str
    nominal: dict
    thresholds: dict = field(init=False)
    # the output's own capacitance, taken off each load index per output edge (three-state outputs)
    load_offset: dict = field(default_factory=lambda: {"rise": 0.0, "fall": 0.0})

    def __post_init__(self):
        h = self.header
        if float(h["slew_derate_from_library"]) != 1.0:
            raise BesigError("slew_derate_from_library other than 1 is not supported")
        if h["time_unit"] != "1ns" or [str(x).lower() for x in h["capacitive_load_unit"]] != ["1", "pf"]:
            raise BesigError(f"library units {h['time_unit']} and {h['capacitive_load_unit']} are not ns and pF")
        self.thresholds = {
            edge: {
                "input": float(h[f"input_threshold_pct_{edge}"]) / 100,
                "output": float(h[f"output_threshold_pct_{edge}"]) / 100,
                "lower": float(h[f"slew_lower_threshold_pct_{edge}"]) / 100,
                "upper": float(h[f"slew_upper_threshold_pct_{edge}"]) / 100,
            } for edge in ("rise", "fall")
        }

    @property
    def inputs(self):
        return sorted(p for p, e in self.cell["pins"].items() if e["direction"] == "input")

    def ramp(self, slew, edge):
        t = self.thresholds[edge]
        return slew / (t["upper"] - t["lower"])

    def stops(self, case, point, estimate):
        """The short and full stop times of one point in ns.

        The short stop lies stop_margin of the estimated delay and slew past the last threshold that the
        measurements need, the slew's second threshold; the full stop is the longer window that a run falls back to
        when the short one ends before a crossing. The short stop is kept past a hundred steps, because ngspice
        starts at a tenth of the smaller of the step and a hundredth of the stop, and a different first step moves
        every later time point.
        """
        out_edge = case.output_edge(point.input_edge)
        t_in = self.thresholds[point.input_edge]
        t_out = self.thresholds[out_edge]
        ramp = self.ramp(point.slew, point.input_edge)
        delay_guess, slew_guess = estimate
        start = float(self.nominal["start_ns"])
        full = start + ramp + 3 * abs(delay_guess) + 4 * slew_guess + 0.05
        second = t_out["upper"] if out_edge == "rise" else t_out["lower"]
        beyond = max(abs(second - t_out["output"]), 0.0)
        last = start + ramp * t_in["input"] + abs(delay_guess) + slew_guess * beyond / (t_out["upper"] - t_out["lower"])
        short = last + float(self.nominal["stop_margin"]) * (abs(delay_guess) + slew_guess) + 0.05
        return min(max(short, 101 * self.step(estimate)), full), full

    def step(self, estimate):
        """The time step cap in ns: the expected output slew over points_per_slew."""
        return max(float(self.nominal["minimum_step_ps"]) * 1e-3, estimate[1] / float(self.nominal["points_per_slew"]))

    def point_values(self, case, point, estimate, full=False):
        """Deck values for one point; times in seconds, estimate gives (delay, slew) in ns.

        The time step cap goes to ngspice as its largest step as well, since ngspice otherwise takes the smaller of
        the step and a fiftieth of the stop, and a shorter stop would then change the step.
        """
        vdd = self.corner.vdd
        out_edge = case.output_edge(point.input_edge)
        t_in = self.thresholds[point.input_edge]
        t_out = self.thresholds[out_edge]
        ramp = self.ramp(point.slew, point.input_edge)
        start = float(self.nominal["start_ns"])
        short, longest = self.stops(case, point, estimate)
        stop = longest if full else short
        step = self.step(estimate)
        first, second = (t_out["lower"], t_out["upper"]) if out_edge == "rise" else (t_out["upper"], t_out["lower"])
        v0, v1 = (0.0, vdd) if point.input_edge == "rise" else (vdd, 0.0)
        load = point.load - self.load_offset[out_edge]
        if load <= 0:
            raise BesigError(f"{self.cell['cell']} {case.name}: load index {point.load:.6g} pF is not above the "
                             f"output's own {out_edge} capacitance {self.load_offset[out_edge]:.6g} pF")
        values = dict(
            key=point.key, load=spice.number(load * 1e-12),
            v0=spice.number(v0), v1=spice.number(v1), start=spice.number(start * 1e-9),
            ramp=spice.number(ramp * 1e-9), width=spice.number(10 * longest * 1e-9),
            period=spice.number(30 * longest * 1e-9),
            step=spice.number(step * 1e-9), stop=spice.number(stop * 1e-9), largest_step=spice.number(step * 1e-9),
            input=case.arc["related_pin"].lower(), output=case.arc["pin"].lower(),
            input_level=spice.number(t_in["input"] * vdd), output_level=spice.number(t_out["output"] * vdd),
            input_edge=point.input_edge, output_edge=out_edge,
            slew_first=spice.number(first * vdd), slew_second=spice.number(second * vdd),
            before=spice.number(0.5 * start * 1e-9), end_fraction=END_FRACTION,
            first_fraction=spice.number(t_out["upper"]), second_fraction=spice.number(t_out["lower"]),
        )
        if case.kind == DISABLE:
            values["measure"] = spice.render("disable_measure.sp", source="none", shift="0", **values)
            values["shifted_measure"] = spice.render("disable_measure.sp", source="$source", shift="$shift", **values)
        return values

    def capped(self, points_per_slew):
        """A copy whose time step is capped at the expected output slew over points_per_slew."""
        other = Context(self.cell, self.corner, self.header, self.models,
                        dict(self.nominal, points_per_slew=points_per_slew))
        other.load_offset = dict(self.load_offset)
        if hasattr(self, "reference"):
            other.reference = self.reference
        return other

    def deck(self, case, title, blocks, shifts=None, options=None):
        stimulus = case.stimulus().replace("<<level_0>>", "0").replace("<<level_1>>", spice.number(self.corner.vdd))
        return spice.render(
            "delay.sp", title=title, models=self.models, section=self.corner.section,
            temp=spice.number(self.corner.temp), vdd=spice.number(self.corner.vdd),
            stimulus=stimulus, dut=spice.dut_netlist(self.cell, shifts),
            options=f".options {options}" if options else "* default tolerances",
            output_load=case.output_load(self.corner.vdd), initial=case.initial(self.corner.vdd),
            points="\n".join(blocks))


def cases(cell, arcs):
    inputs = sorted(p for p, e in cell["pins"].items() if e["direction"] == "input")
    return [Case(arc, state, inputs, arc["edges"][k] if arc.get("edges") else None)
            for arc in arcs for k, state in enumerate(arc["states"])]


def bilinear(x, y, index_1, index_2, values):
    """Bilinear interpolation on a table, extrapolating linearly past its last interval."""
    index_1 = np.asarray(index_1, float)
    index_2 = np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape[:2] != (len(index_1), len(index_2)):
        raise BesigError(f"table of shape {values.shape} does not fit an index of {len(index_1)} x {len(index_2)}")
    if len(index_1) < 2 or len(index_2) < 2:
        raise BesigError("interpolation needs at least two points on each axis")
    i = int(np.clip(np.searchsorted(index_1, x) - 1, 0, len(index_1) - 2))
    j = int(np.clip(np.searchsorted(index_2, y) - 1, 0, len(index_2) - 2))
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])
