"""Every characterization setting, in one table.

Times are ns, capacitances pF, voltages as fractions of VDD unless a name says
otherwise; these are also the units the Liberty files carry.
"""
from rift.checks.sim_flops import CORNERS as SIM_CORNERS

# Corners by Liberty name; process, supply and temperature come from the flop
# simulation's corner table, so the two never disagree.
CORNER_KEYS = ("tt", "ss", "ff")

SETTINGS = {
    # Input transitions (20-80 %) of the NLDM tables. 20 ps is a strong
    # driver on a short net, 1 ns a weak one on a long net or a slow reset
    # line: a block's clock tree and data paths sit between.
    "slews": (0.02, 0.2, 1.0),
    # Output loads of the NLDM tables per unit of drive (multiplied by the
    # _N of the cell name): about one gate input, ten, and a long net.
    "loads": (0.0005, 0.005, 0.03),
    # Constraint tables (setup, hold, recovery, removal) and pulse widths
    # are 2x2 (1-D for pulse widths): both ends of the slew range, with the
    # output at the middle load.
    "constraint_slews": (0.02, 1.0),
    "constraint_load_index": 1,
    # Setup, hold, recovery and pulse-width criterion: the clock-to-Q delay
    # may grow by this fraction over its value with the input settled long
    # before; removal: the clock edge must leave Q below half VDD.
    "pushout": 0.10,
    # Thresholds as fractions of VDD.
    "delay_threshold": 0.5,
    "slew_low": 0.2,
    "slew_high": 0.8,
    # Settle time after any edge (per corner key), long enough for every
    # output of every cell to reach its rail at the largest load; the benches
    # check each initialization actually landed, so too short fails loudly.
    "settle": {"tt": 2.0, "ss": 4.0, "ff": 2.0},
    # Transient accuracy. A fixed 20 ps step put a fast transition of the
    # dff_1 clock-to-Q bench 6.6 % off a 1 ps-step reference; ngspice's own
    # error control with a tighter truncation and charge tolerance (options
    # below) and steps up to `max_step_ps` kept every delay and transition
    # of that bench within 0.81 % (trtol 1: 0.65 % with 28 % more time
    # points; ngspice's defaults: 165 %), and takes long steps where nothing moves.
    "tran_options": {"trtol": 2, "chgtol": 1e-16},
    "max_step_ps": 200,
    # A constraint trial near its root leaves a node hanging near the
    # latch's balance point, where ngspice's error estimate lets a slow,
    # growing divergence pass in long steps: dffr8_1's setup at ss read
    # 0.242 ns with 200 ps steps, the margin of that trial +2 mV, against
    # -74 mV with 20 ps steps (-66 with 10, -84 with 5) and 0.274 ns
    # from an independent deck. Trials take steps no longer than this, at
    # 1.6 times the time of 200 ps.
    "search_max_step_ps": 20,
    # KLU instead of ngspice's default sparse solver: 1.6x faster on a
    # parasitic flop, the same results to 0.06 %, and run to run identical.
    "solver": "klu",
    # Leakage of stateful cells: the state is set by a transient, held
    # `leak_settle`, and the power averaged over the last `leak_window`.
    # Stack nodes between two off devices drift for tens of us (dff_1 at tt:
    # 27 nW after 9 ns, 0.72 nW after 3 us, 0.7166 after 50 us, 0.7164 after
    # 75 us), so the hold is long, in steps up to `leak_max_step`, with the
    # gear method: the trapezoidal rule rang between 0.29 and 1.2 nW there.
    "leak_settle": 50000.0,
    "leak_window": 10000.0,
    "leak_max_step_ps": 1e6,
    "leak_method": "gear",
    # Leakage runs lower ngspice's gmin (1e-12 S across every junction adds
    # 1.8 pA at 1.8 V, as much as a diode's real leakage) and its current
    # tolerance; a power below abstol * VDD is not resolved and is written 0.
    "leak_gmin": 1e-18,
    "leak_abstol": 1e-16,
    # Bisection of every constraint stops when the passing and failing
    # offsets are this close (the result is interpolated between them)...
    "search_tolerance": 0.002,
    # ... or when a trial's margin is within this fraction of VDD of zero:
    # the margin of neighbouring trials scatters by about that much (the
    # time steps differ), which near the root is one or two ps.
    "search_margin": 0.005,
    # A bracket whose trials all pass (or fail) is widened this many times
    # at most; a search takes at most `search_rounds` trials per bracket.
    "search_widen": 2,
    "search_rounds": 16,
    # Each round's trials run as this many decks side by side (trials are
    # independent: each starts from its own initialization), so one bank's
    # search uses two cores when CI checks a single flop on two. A fixed
    # number, not the cores present: the numbers must not depend on the host.
    "search_decks": 2,
    # Each constraint trial waits this many clock-to-Q delays (fast edge,
    # constraint load) after each initialization edge.
    "trial_settle_delays": 3,
    # The first bracket of a search: this many clock-to-Q delays plus this
    # fraction of the two ramps each side of the edge (widened when it misses).
    "span_delays": 1.5,
    "span_ramps": 0.25,
    # A state the benches set up (a trial's initialization, a reloaded Q, a
    # leakage state) must be within this fraction of VDD of its rail.
    "level_band": 0.1,
    # Output pin capacitance (rift.char.measure.output_capacitance): a sine
    # current this small moves the pin a few mV, well inside the linear
    # range (0.5 to 8 uA gave inv_1 and tie_1 the same to 0.2 %); wC is then
    # a tenth to a third of the holding transistor's conductance, enough to
    # resolve. The first periods (the start-up) are skipped. inv_1 at tt
    # reads 2.027 fF at 2.5, 5 and 10 GHz; dff_1 at ss 4.20 at 2.5 GHz and
    # 4.14 at 5 (its inner RC). A step of 10 ps (40 per period) is within
    # 0.3 % of 5 ps and 2 ps, at a quarter of the time.
    "outcap_ghz": 2.5,
    "outcap_amplitude_ua": 2.0,
    "outcap_skip_periods": 2,
    "outcap_periods": 5,
    "outcap_step_ps": 10.0,
    # Parasitic R and C values, before simulation (rift.char.netlist).
    "netlist_digits": 3,
    # Every number written to the Liberty files.
    "digits": 4,
}


def corners():
    """{liberty corner name: Corner}, e.g. tt_025C_1v80."""
    out = {}
    for key in CORNER_KEYS:
        c = SIM_CORNERS[key]
        millivolts = round(c.vdd * 1000)
        temp = round(c.temp_c)
        # the kit's spelling: 025C, 100C, n40C
        temp_name = f"{temp:03d}" if temp >= 0 else f"n{-temp:02d}"
        out[f"{key}_{temp_name}C_{millivolts // 1000}v{millivolts % 1000 // 10:02d}"] = c
    return out
