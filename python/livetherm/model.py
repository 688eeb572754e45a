# ============================================================================
# model.py  error model of the ratio sensor from block runs
# ============================================================================

import dataclasses
import pathlib

import numpy as np

from livetherm import blocks, line
from livetherm.blocks import ModelError

LENGTH = 14
TRIM_TEMPERATURE = 35.0
TRIM_SUPPLY = 1.8
READ_TEMPERATURES = (0.0, 10.0, 20.0, 30.0, 35.0, 40.0, 50.0, 60.0, 70.0)
POWER_UP_TEMPERATURES = (0.0, 35.0, 70.0)
STATES = ((0, 0), (1, 0), (1, 1))


# ----------------------------------------------------------------------------
# Ring period law
# ----------------------------------------------------------------------------

def period_law(low, high):
    """Charge and fixed delay through two settled periods of one ring.

    T = Q/I + t0, so Q = (T1 - T2)/(1/I1 - 1/I2) and t0 = T1 - Q/I1.
    """
    if low.current == high.current:
        raise ModelError("the two ring currents are equal")
    charge = (low.period - high.period) / (1 / low.current - 1 / high.current)
    if charge <= 0:
        raise ModelError(f"the period does not fall with the current at {low.temp:g} C")
    return charge, low.period - charge / low.current


def ring_period(charge, delay, current):
    """T = Q/I + t0."""
    return charge / current + delay


def through_temperatures(temps, values, temp):
    """Quadratic through the block-run temperatures, evaluated at temp."""
    coefficients = np.polyfit(np.asarray(temps, dtype=float), np.asarray(values, dtype=float), len(temps) - 1)
    return float(np.polyval(coefficients, temp))


def through_supplies(supplies, values, vdd):
    """Piecewise-linear through the block-run supplies, evaluated at vdd."""
    order = np.argsort(supplies)
    supplies = np.asarray(supplies, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    if not supplies[0] - 1e-9 <= vdd <= supplies[-1] + 1e-9:
        raise ModelError(f"{vdd} V lies outside the block runs' supplies")
    return float(np.interp(vdd, supplies, values))


@dataclasses.dataclass
class RingLaw:
    """Q, t0 and path factor k of one ring at each block-run temperature, and its supply factor at 35 C."""
    temps: tuple
    charge: tuple
    delay: tuple
    supplies: tuple
    supply_factor: tuple
    path: tuple = (1.0, 1.0, 1.0)

    def period(self, temp, vdd, current):
        """T = (Q(T)/I + t0(T))·s(V)·k(T), with Q, t0 and k quadratic in T and I the steady current."""
        charge = through_temperatures(self.temps, self.charge, temp)
        delay = through_temperatures(self.temps, self.delay, temp)
        path = through_temperatures(self.temps, self.path, temp)
        return ring_period(charge, delay, current) * through_supplies(self.supplies, self.supply_factor, vdd) * path


def path_factor(law, temp, vdd, current, period):
    """k = T_path/T_law(I): a ring's period on the mirror's output path over its law's period at the mirror's current.

    The law comes from the ring fed by a bench copy of the mirror's final
    cascode. On the mirror itself the port's swing moves the final cascode's
    source and gate nodes, which changes the charge each stage draws and
    holds the ramp current a little under the mirror's DC value. I is that
    DC value as the mirror run reads it at the same bias voltages.
    """
    return period / dataclasses.replace(law, path=(1.0,) * len(law.temps)).period(temp, vdd, current)


# ----------------------------------------------------------------------------
# Path factors of the die without mismatch
# ----------------------------------------------------------------------------

PATH_TABLE = pathlib.Path(__file__).with_name("path_factors.csv")
PATH_COLUMNS = ["corner", "ring", "temp", "factor"]


def read_path_table(corner, table=PATH_TABLE):
    """Path factors k of both rings at the block-run temperatures of one corner.

    Each sample's rings take the factors of the die without mismatch at its
    corner, so a sample's ring mismatch enters once, through its own ring run.
    """
    try:
        lines = [line for line in pathlib.Path(table).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise ModelError(f"cannot read the path factors: {error}") from None
    if not lines or lines[0].split(",") != PATH_COLUMNS:
        raise ModelError(f"{table}: the first line is not {','.join(PATH_COLUMNS)}")

    found = {}
    for line in lines[1:]:
        fields = line.split(",")
        try:
            if len(fields) != len(PATH_COLUMNS):
                raise ValueError
            name, ring, temp, factor = fields[0], fields[1], float(fields[2]), float(fields[3])
        except ValueError:
            raise ModelError(f"{table}: garbled line {line!r}") from None
        if name != corner:
            continue
        if ring not in ("ring_p", "ring_n") or not 0.9 < factor < 1.1:
            raise ModelError(f"{table}: bad path factor line {line!r}")
        if (ring, temp) in found:
            raise ModelError(f"{table}: two factors for {ring} at {temp:g} C at {corner}")
        found[(ring, temp)] = factor

    factors = {}
    for ring in ("ring_p", "ring_n"):
        missing = [temp for temp in blocks.TEMPERATURES if (ring, temp) not in found]
        if missing:
            raise ModelError(f"{table}: no path factor for {ring} at {corner or 'an unnamed corner'}, "
                             f"{', '.join(f'{temp:g}' for temp in missing)} C (make path-factors)")
        factors[ring] = tuple(found[(ring, temp)] for temp in blocks.TEMPERATURES)
    return factors


def with_path_factors(fit, factors):
    """The fit with each ring's law scaled by the given path factors."""
    return dataclasses.replace(fit, ring_p=dataclasses.replace(fit.ring_p, path=tuple(factors["ring_p"])),
                               ring_n=dataclasses.replace(fit.ring_n, path=tuple(factors["ring_n"])))


def path_factor_error_pct(table, run):
    """Largest |k_table/k_run - 1| in % over both rings and the block-run temperatures."""
    errors = [abs(held / found - 1) for ring in ("ring_p", "ring_n") for held, found in zip(table[ring], run[ring], strict=True)]
    return 100 * max(errors)


def fit_ring(points, vdd):
    """RingLaw from the settled periods of one ring's block run.

    points holds, for each temperature, the low and high current points at
    the corner supply, and at 35 C also one point at each other supply.
    The supply factor is the measured period over the law's period at the
    same current, so it holds the ring's own supply dependence.
    """
    temps, charges, delays = [], [], []
    supplies, factors = [vdd], [1.0]
    for temp in blocks.TEMPERATURES:
        here = [point for point in points if point.temp == temp]
        corner = [point for point in here if abs(point.vdd - vdd) < 1e-9]
        if len(corner) != 2:
            raise ModelError(f"{len(corner)} ring points at {temp:g} C and the corner supply, not 2")
        charge, delay = period_law(*sorted(corner, key=lambda point: point.current))
        temps.append(temp)
        charges.append(charge)
        delays.append(delay)
        if temp == TRIM_TEMPERATURE:
            for point in here:
                if abs(point.vdd - vdd) > 1e-9:
                    supplies.append(point.vdd)
                    factors.append(point.period / ring_period(charge, delay, point.current))
    if len(supplies) != 3:
        raise ModelError(f"ring points at {len(supplies)} supplies, not 3")
    return RingLaw(tuple(temps), tuple(charges), tuple(delays), tuple(supplies), tuple(factors))


# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Mirror:
    """Ring currents at every code, steering state, temperature and supply."""
    runs: blocks.MirrorRuns
    vdd: float

    def currents(self, temp, vdd, trim, swap, chop):
        """(I_P, I_N), the sink into ring P and the source into ring N.

        I(T, V, code, state) = I16(T, state)·c(code)·s(V, state). I16 is
        quadratic through the block-run temperatures. In the normal state
        ring P runs on IREFN and ring N on IREFP, in the swapped state the
        other way round through the turnarounds, so the code factor c is
        IREFP(code)/IREFP(16) on whichever ring runs on IREFP.
        """
        if not 0 <= trim <= 31:
            raise ModelError(f"trim code {trim} is out of range")
        runs = self.runs
        base = [through_temperatures(blocks.TEMPERATURES,
                                     [runs.states[(t, self.vdd, swap, chop)][side] for t in blocks.TEMPERATURES],
                                     temp) for side in (0, 1)]
        sink_code = runs.codes[trim][0] / runs.codes[16][0]
        source_code = runs.codes[trim][1] / runs.codes[16][1]
        codes = (sink_code, source_code) if swap == 0 else (source_code, sink_code)
        supplies = sorted({key[1] for key in runs.states if key[0] == TRIM_TEMPERATURE})
        factors = [through_supplies(supplies,
                                    [runs.states[(TRIM_TEMPERATURE, supply, swap, chop)][side]
                                     / runs.states[(TRIM_TEMPERATURE, self.vdd, swap, chop)][side]
                                     for supply in supplies], vdd) for side in (0, 1)]
        return tuple(base[side] * codes[side] * factors[side] for side in (0, 1))

    def irefp_over_irefn(self, temp, vdd, trim):
        """x = IREFP/IREFN as the normal state delivers it to the rings."""
        sink, source = self.currents(temp, vdd, trim, 0, 0)
        return source / sink


# ----------------------------------------------------------------------------
# Sensor
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Fit:
    """The model of one corner and sample: both rings, the mirror and its noise.

    noise is (frequency, density, current): the density in A/sqrt(Hz) of
    the difference of the two ring currents at the corner temperature, and
    the leg current it was taken at. It is None where no noise run was made.
    """
    ring_p: RingLaw
    ring_n: RingLaw
    mirror: Mirror
    settings: dict
    noise: tuple = None


def periods(fit, temp, vdd):
    """(trim, swap, chop) -> (T_P, T_N) in s at one temperature and supply."""
    def at(trim, swap, chop):
        current_p, current_n = fit.mirror.currents(temp, vdd, trim, swap, chop)
        return fit.ring_p.period(temp, vdd, current_p), fit.ring_n.period(temp, vdd, current_n)
    return at


def ratio(fit, temp, vdd, trim=16, swap=0, chop=0):
    """Predicted T_P/T_N."""
    period_p, period_n = periods(fit, temp, vdd)(trim, swap, chop)
    return period_p / period_n


def ideal_word(fit, temp, vdd, trim):
    """W without quantisation: half the window normal, a quarter in each CHOP state swapped.

    The steering changes at ring P edges, so each part counts its own
    T_P/T_N: W = R(0,0)/2 + R(1,0)/4 + R(1,1)/4.
    """
    return (ratio(fit, temp, vdd, trim, 0, 0) / 2 + ratio(fit, temp, vdd, trim, 1, 0) / 4
            + ratio(fit, temp, vdd, trim, 1, 1) / 4)


# ----------------------------------------------------------------------------
# Controller and host
# ----------------------------------------------------------------------------

def search(fit, temp, vdd, phases, controller):
    """Trim code that the start-up search finds at one power-up temperature and supply."""
    trim, _decisions = controller.search(periods(fit, temp, vdd), LENGTH, phase_p=phases[0], phase_n=phases[1])
    return int(trim)


def convert(fit, temp, vdd, trim, phases, controller):
    """CODE of one conversion at a reading temperature and supply with the trim held."""
    codes = controller.convert(periods(fit, temp, vdd), trim, LENGTH, conversions=1, phase_n=phases[1])
    if len(codes) != 1:
        raise ModelError(f"the controller returned {len(codes)} conversions, not 1")
    return codes[0]


def word(code, length=LENGTH):
    """W = CODE/M with M = 2^LENGTH."""
    return code / 2 ** length


def host_temperature(word_now, word_35, slope=line.SLOPE_PER_K):
    """T = 35 + (W - W_35)/slope, the nominal line moved to this sample's 35 C reading."""
    return TRIM_TEMPERATURE + (word_now - word_35) / slope


def cal_error_pct(fit, temp, vdd, trim):
    """100·(x - 1), the IREFP/IREFN error left at the trim code found."""
    return 100 * (fit.mirror.irefp_over_irefn(temp, vdd, trim) - 1)


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ModelError("no values to choose from")
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Errors after the 35 C trim
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Errors:
    """Reading errors in C and search residuals in %, with their conditions."""
    production_trim: int
    word_35: float
    readings: dict
    trims: dict
    cal_errors: dict

    @property
    def high(self):
        return max(self.readings.values())

    @property
    def low(self):
        return min(self.readings.values())

    @property
    def cal_error(self):
        return signed_worst(self.cal_errors.values())


def errors(fit, controller, seed=0):
    """Every reading error after the 35 C trim, with the calibration at each power-up.

    The production trim powers up at 35 C and 1.8 V and takes W_35 there.
    In use the sensor powers up at each power-up temperature and supply,
    searches, and reads every reading temperature at that supply. Each
    search and conversion starts at its own random ring phases.
    """
    random = np.random.default_rng(seed)

    def phases():
        return tuple(random.uniform(0, 1, 2))

    production = search(fit, TRIM_TEMPERATURE, TRIM_SUPPLY, phases(), controller)
    word_35 = word(convert(fit, TRIM_TEMPERATURE, TRIM_SUPPLY, production, phases(), controller))

    readings, trims, cal_errors = {}, {}, {}
    for vdd in blocks.SUPPLIES:
        for power_up in POWER_UP_TEMPERATURES:
            trim = search(fit, power_up, vdd, phases(), controller)
            trims[(power_up, vdd)] = trim
            cal_errors[(power_up, vdd)] = cal_error_pct(fit, power_up, vdd, trim)
            for temp in READ_TEMPERATURES:
                code = convert(fit, temp, vdd, trim, phases(), controller)
                readings[(power_up, vdd, temp)] = host_temperature(word(code), word_35) - temp
    return Errors(production, word_35, readings, trims, cal_errors)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def window_noise(frequency, density, window):
    """RMS of a noise averaged over a window of the given length.

    sigma^2 = integral of S(f)·sinc^2(pi·f·window) df, with S the power
    density, taken over the frequencies given (trapezoid in log f).
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2 * np.sinc(frequency * window) ** 2
    integrand = power * frequency
    return float(np.sqrt(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(np.log(frequency)))))


def ratio_noise(fit, window):
    """Relative RMS noise of T_P/T_N averaged over a window, from the ring currents' difference.

    R follows I_N/I_P, so dR/R = (di_N - di_P)/I.
    """
    if fit.noise is None:
        raise ModelError("no noise run")
    frequency, density, current = fit.noise
    return window_noise(frequency, density, window) / current


def jitter_count(fit, trim_word):
    """3-sigma count error of one conversion from the ring currents' noise (an estimate from .noise).

    The window is M ring P periods at the corner temperature and supply.
    """
    settings = fit.settings
    period_p, _ = periods(fit, settings["temp"], settings["vdd"])(16, 0, 0)
    window = 2 ** LENGTH * period_p
    return 3 * 2 ** LENGTH * trim_word * ratio_noise(fit, window)


# ----------------------------------------------------------------------------
# Error budget
# ----------------------------------------------------------------------------

def sensitivity(fit, vdd, trim):
    """Best-fit slope dW/dT of the ideal word over the reading temperatures."""
    words = [ideal_word(fit, temp, vdd, trim) for temp in READ_TEMPERATURES]
    return float(np.polyfit(READ_TEMPERATURES, words, 1)[0])


def budget(fit, found, jitter=None):
    """Error budget lines in C at the corner's simulated sensitivity.

    Each line is the largest magnitude of its term over 0 to 70 C:
    curvature of W about its best-fit line, taken from 35 C; slope against
    the nominal line, (S/S_nom - 1)·35 K; supply, W at 1.62 and 1.98 V
    against 1.8 V at 35 C; calibration residual, W with each power-up trim
    against the production trim; quantisation, one count in M. Jitter is
    a 3-sigma count error, by default the estimate from the fit's .noise
    run, and is left out where there is neither. The total is their sum.
    """
    vdd = fit.settings["vdd"]
    trim = found.production_trim
    slope = sensitivity(fit, vdd, trim)
    words = np.array([ideal_word(fit, temp, vdd, trim) for temp in READ_TEMPERATURES])
    temps = np.array(READ_TEMPERATURES)
    residual = words - np.polyval(np.polyfit(temps, words, 1), temps)
    middle = residual[list(READ_TEMPERATURES).index(TRIM_TEMPERATURE)]

    word_trim = ideal_word(fit, TRIM_TEMPERATURE, TRIM_SUPPLY, trim)
    supply = max(abs(ideal_word(fit, TRIM_TEMPERATURE, supply, trim) - word_trim)
                 for supply in blocks.SUPPLIES)
    residual_trim = max(abs(ideal_word(fit, temp, supply, found.trims[(power_up, supply)])
                            - ideal_word(fit, temp, supply, trim))
                        for power_up, supply in found.trims for temp in READ_TEMPERATURES)

    lines = {
        "curvature": float(np.max(np.abs(residual - middle)) / abs(slope)),
        "slope": abs(slope / line.SLOPE_PER_K - 1) * (max(READ_TEMPERATURES) - TRIM_TEMPERATURE),
        "supply": supply / abs(slope),
        "calibration": residual_trim / abs(slope),
        "quantisation": 1 / (2 ** LENGTH * abs(slope)),
    }
    if jitter is None and fit.noise is not None:
        jitter = jitter_count(fit, word_trim)
    if jitter is not None:
        lines["jitter"] = jitter / (2 ** LENGTH * abs(slope))
    lines["total"] = sum(lines.values())
    return {"sensitivity_pct_per_k": 100 * slope / word_trim, "lines": lines}


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def ring_currents(runs, temp, vdd):
    """Lowest and highest current each ring sees at one temperature, over codes and states."""
    mirror = Mirror(runs, vdd)
    seen = np.array([mirror.currents(temp, vdd, trim, swap, chop)
                     for trim in range(32) for swap, chop in STATES])
    return {"ring_p": (seen[:, 0].min(), seen[:, 0].max()), "ring_n": (seen[:, 1].min(), seen[:, 1].max())}


def fit_blocks(folder, environ=None, path_runs=False):
    """Run the block decks of this corner and sample in folder and fit the model.

    The mirror runs first, because the ring runs bracket the currents that
    it delivers at each temperature. Each ring's law is scaled by the path
    factors of the corner's table, or with path_runs by those of its own
    path runs, which come last because their lengths follow the laws.
    """
    folder = pathlib.Path(folder)
    settings = blocks.environment(environ)
    vdd = settings["vdd"]
    supplies = blocks.other_supplies(vdd)
    table = None if path_runs else read_path_table(settings["corner"])

    deck = blocks.render("model_mirror.sp", folder, settings, {"SUPPLY_A": supplies[0], "SUPPLY_B": supplies[1]})
    runs = blocks.read_mirror(blocks.run(deck), vdd, supplies)
    mirror = Mirror(runs, vdd)

    current = mirror.currents(settings["temp"], vdd, 16, 0, 0)[0]
    blocks.run(blocks.render("model_noise.sp", folder, settings, {"CURRENT": f"{current:.6e}"}))
    frequency, density = blocks.read_noise(folder / "model_noise.txt")

    started = []
    for ring in ("ring_p", "ring_n"):
        lows, highs = [], []
        for temp in blocks.TEMPERATURES:
            least, most = ring_currents(runs, temp, vdd)[ring]
            lows.append(least * (1 - blocks.CURRENT_SPAN))
            highs.append(most * (1 + blocks.CURRENT_SPAN))
        tokens = {"TEMPS": " ".join(f"{temp:g}" for temp in blocks.TEMPERATURES),
                  "LOWS": " ".join(f"{value:.6e}" for value in lows),
                  "HIGHS": " ".join(f"{value:.6e}" for value in highs),
                  "CHARGE": blocks.SCHEDULE_CHARGE[ring], "DELAY": blocks.SCHEDULE_DELAY[ring],
                  "SETTLED_RISE": blocks.SETTLED_RISE[ring], "READY_RISE": blocks.SETTLED_RISE[ring] + 1,
                  "POSITION": blocks.SETTLED_POSITION[ring],
                  "VDD": vdd, "SUPPLY_A": supplies[0], "SUPPLY_B": supplies[1]}
        started.append(blocks.start(blocks.render(f"model_{ring}.sp", folder, settings, tokens)))
    blocks.finish_all(started)

    laws = {}
    for ring in ("ring_p", "ring_n"):
        points = []
        plan = blocks.read_schedule(folder / f"model_{ring}.log")
        for index, temp in enumerate(blocks.TEMPERATURES):
            step, stop, hold = plan[index]
            extra = supplies if temp == TRIM_TEMPERATURE else ()
            points += blocks.read_ring(folder / f"model_{ring}_{index}.txt", ring, temp, vdd, step, stop, hold, extra)
        laws[ring] = fit_ring(points, vdd)

    noise = (frequency, density, current)
    if not path_runs:
        fit = Fit(laws["ring_p"], laws["ring_n"], mirror, settings, noise)
        return with_path_factors(fit, table)

    # One path deck for each ring and temperature, all side by side
    started = []
    for side, ring in enumerate(("ring_p", "ring_n")):
        for index, temp in enumerate(blocks.TEMPERATURES):
            nbias, source = blocks.read_bias(folder / "model_mirror.log", temp)
            stop = blocks.PATH_LENGTH[ring] * laws[ring].period(temp, vdd, mirror.currents(temp, vdd, 16, 0, 0)[side])
            tokens = {"P": "*" * side, "N": "*" * (1 - side), "TEMP": f"{temp:g}", "NBIAS": f"{nbias:.9f}", "GATE_SOURCE": f"{source:.9f}",
                      "STOP": f"{stop:.6e}", "OUTPUT": f"model_path_{ring[-1]}_{index}.txt"}
            name = f"model_path_{ring[-1]}_{index}.sp"
            started.append(blocks.start(blocks.render("model_path.sp", folder, settings, tokens, name)))
    blocks.finish_all(started)
    for side, ring in enumerate(("ring_p", "ring_n")):
        factors = []
        for index, temp in enumerate(blocks.TEMPERATURES):
            on_path = blocks.read_path(folder / f"model_path_{ring[-1]}_{index}.txt", ring, temp, vdd)
            current = mirror.currents(temp, vdd, 16, 0, 0)[side]
            factors.append(path_factor(laws[ring], temp, vdd, current, on_path.period))
        laws[ring] = dataclasses.replace(laws[ring], path=tuple(factors))
    return Fit(laws["ring_p"], laws["ring_n"], mirror, settings, noise)
