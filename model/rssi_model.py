"""The successive-detection chain as equations, with parameters from block simulations.

A cell is its odd DC transfer T followed by one pole, so that a limited cell shares its swing
between signal and noise as the transistors do. The pole of a cell that drives the next cell's
pair rises with the level at its input, as that pair's gate capacitance falls away. The reading is the filter's DC transfer of the
summed detector means, each detector being its even DC law applied to its tap's waveform.
"""

import json
import math
import pathlib

import numpy


class ModelError(Exception):
    pass


SAMPLES_PER_PERIOD = 64
NOISE_PERIODS = 2048
BALANCE_STEPS = 60

# every cell drives a pair whose gate capacitance falls away as it is steered: cells 1 to 4 the next
# cell's, and cell 5 the copy of that pair on t5
LOADED_CELLS = 5
LOAD_RATIO_RANGE = (0.25, 8.0)
LOAD_LINEAR_PEAK_V = 0.02
LIFT_STEPS = 4
REQUIRED = {
    "carrier_hz": None,
    "chain": ["tap_offset_v", "isum_v", "out_v"],
    "chain_ac": ["freq_hz", "tap_gain"],
    "noise": ["freq_hz", "tap_density_v"],
    "cell": ["input_v", "output_v", "gain", "carrier_gain", "carrier_phase_deg", "tone"],
    "detector": ["input", "tap", "carrier"],
    "filter": ["current_a", "out_v", "poles_hz"],
    "sample": ["detector_rest_a", "detector_limited_v", "detector_limited_a", "cell1_carrier_gain",
               "cell1_carrier_phase_deg", "loop_feedback"],
}


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"{path}: the parameter set must be a JSON object")
    return parameters


def check(parameters):
    for group, keys in REQUIRED.items():
        if group not in parameters:
            raise ModelError(f"parameter set has no '{group}'")
        for key in keys or []:
            if key not in parameters[group]:
                raise ModelError(f"parameter set has no '{group}.{key}'")


def table(xs, ys, name):
    xs = numpy.asarray(xs, dtype=float)
    ys = numpy.asarray(ys, dtype=float)
    if xs.ndim != 1 or xs.shape != ys.shape or len(xs) < 3:
        raise ModelError(f"{name}: needs three or more (x, y) pairs of equal count")
    if not (numpy.all(numpy.isfinite(xs)) and numpy.all(numpy.isfinite(ys))):
        raise ModelError(f"{name}: not finite")
    order = numpy.argsort(xs)
    xs, ys = xs[order], ys[order]
    if numpy.any(numpy.diff(xs) <= 0):
        raise ModelError(f"{name}: repeated x")
    return xs, ys


def odd_part(xs, ys):
    """T(v) = (f(v) - f(-v)) / 2 on a grid symmetric about zero, which drops the block's own offset."""
    span = min(-xs[0], xs[-1])
    grid = numpy.linspace(-span, span, 2 * len(xs) + 1)
    values = numpy.interp(grid, xs, ys)
    return grid, (values - values[::-1]) / 2


def even_part(xs, ys):
    """I(v) = (f(v) + f(-v)) / 2 as a table over v^2, in which a square law interpolates exactly."""
    span = min(-xs[0], xs[-1])
    grid = numpy.linspace(0, span, len(xs))
    values = (numpy.interp(grid, xs, ys) + numpy.interp(-grid, xs, ys)) / 2
    return grid ** 2, values


def detector_mean(law, wave):
    squares, currents = law
    return numpy.interp(numpy.square(wave), squares, currents).mean()


def shaped_noise(density, frequencies, count, sample_rate, seed):
    """A seeded Gaussian record whose one-sided density (V/rtHz) follows density(frequencies)."""
    generator = numpy.random.default_rng(seed)
    white = numpy.fft.rfft(generator.standard_normal(count))
    bins = numpy.fft.rfftfreq(count, 1 / sample_rate)
    shape = numpy.interp(bins, frequencies, density, left=density[0], right=0.0)
    shape[0] = 0.0
    return numpy.fft.irfft(white * shape * math.sqrt(sample_rate / 2), count)


class Chain:
    def __init__(self, parameters):
        check(parameters)
        self.parameters = parameters
        self.carrier_hz = float(parameters["carrier_hz"])
        chain = parameters["chain"]
        self.tap_offset = numpy.asarray(chain["tap_offset_v"], dtype=float)
        if len(self.tap_offset) != 6:
            raise ModelError("chain.tap_offset_v needs six taps, t0 to t5")

        # cell: odd transfer, gain and pole
        cell = parameters["cell"]
        self.cell_in, self.cell_out = odd_part(*table(cell["input_v"], cell["output_v"], "cell"))

        # detectors: even laws at the input's and the taps' common mode
        detector = parameters["detector"]
        self.input_law = even_part(*table(detector["input"]["input_v"], detector["input"]["current_a"], "detector.input"))
        self.tap_law = even_part(*table(detector["tap"]["input_v"], detector["tap"]["current_a"], "detector.tap"))
        carrier = detector["carrier"]
        self.carrier_peak, self.carrier_current = table(carrier["peak_v"], carrier["current_a"], "detector.carrier")
        self.carrier_ratio_table = None

        # filter: DC transfer and its two poles
        filter_ = parameters["filter"]
        self.filter_current, self.filter_out = table(filter_["current_a"], filter_["out_v"], "filter")
        self.filter_poles_hz = [float(pole) for pole in filter_["poles_hz"]]
        if len(self.filter_poles_hz) != 2 or min(self.filter_poles_hz) <= 0:
            raise ModelError("filter.poles_hz needs two positive poles")

        # input coupling, and each cell's gain and phase at the carrier from the chain's own .ac
        ac = parameters["chain_ac"]
        frequencies = numpy.asarray(ac["freq_hz"], dtype=float)
        gains = numpy.asarray(ac["tap_gain"], dtype=float)
        phases = numpy.unwrap(numpy.radians(numpy.asarray(ac.get("tap_phase_deg", []), dtype=float)), axis=1) \
            if "tap_phase_deg" in ac else None
        if gains.shape != (6, len(frequencies)) or phases is None or phases.shape != gains.shape:
            raise ModelError("chain_ac needs the gain and phase of six taps on the frequency grid")
        at_carrier = numpy.array([numpy.interp(self.carrier_hz, frequencies, tap) for tap in gains])
        phase_at_carrier = numpy.array([numpy.interp(self.carrier_hz, frequencies, tap) for tap in phases])
        self.input_gain = at_carrier[0]
        self.stage_carrier_gain = at_carrier[1:] / at_carrier[:-1]
        self.stage_carrier_phase = numpy.diff(phase_at_carrier)

        # At the carrier the offset loop's small residual output adds F t5 at t1, which lifts t1/t0 by
        # a few percent at rest and by less once t5 limits. Cell 1 takes its own gain and phase in
        # the chain, without that lift, and the model adds the lift at t1 from t5's fundamental.
        sample = parameters["sample"]
        self.loop_feedback = complex(*sample["loop_feedback"])
        self.stage_carrier_gain[0] = float(sample["cell1_carrier_gain"])
        self.stage_carrier_phase[0] = math.radians(float(sample["cell1_carrier_phase_deg"]))
        if not (numpy.all(numpy.isfinite(self.stage_carrier_phase)) and self.stage_carrier_gain[0] > 0):
            raise ModelError("sample.cell1_carrier_gain or its phase is not a finite gain")

        # Each cell is its transfer on a scaled input, then one pole. The pole comes from the phase at
        # the carrier. The cell loses a little more gain there than that pole explains, and the scale
        # takes it, so the limited swing stays that of the DC transfer.
        self.stage_pole_hz = []
        self.pole_records = {}
        self.input_scale = numpy.ones(5)
        slope = self.small_signal_gain(0.0)
        for index in range(5):
            lag = -self.stage_carrier_phase[index]
            pole = self.carrier_hz / math.tan(lag) if 0 < lag < math.pi / 2 else math.inf
            self.stage_pole_hz.append(pole)
            mid_band = self.stage_carrier_gain[index] * math.sqrt(1 + (self.carrier_hz / pole) ** 2)
            self.input_scale[index] = mid_band / slope

        self.load_peak_v, self.load_ratio = self.load_table(cell)

        # each cell's input offset, so that the rest point is the chain's
        self.cell_offset = numpy.zeros(5)
        self.correction_rest = self.tap_offset[1] - self.transfer(self.input_scale[0] * self.tap_offset[0])
        for index in range(2, 6):
            inverse = numpy.interp(self.tap_offset[index], self.cell_out, self.cell_in) / self.input_scale[index - 1]
            self.cell_offset[index - 1] = inverse - self.tap_offset[index - 1]

        self.onward_gain = complex(self.linear_response(numpy.array([self.carrier_hz]), 1, 5)[0])

        # input-referred noise, so that the small-signal noise at t5 is .noise's
        noise = parameters["noise"]
        self.noise_freq = numpy.asarray(noise["freq_hz"], dtype=float)
        densities = numpy.asarray(noise["tap_density_v"], dtype=float)
        if densities.shape != (6, len(self.noise_freq)):
            raise ModelError("noise.tap_density_v needs six taps on the frequency grid")
        self.tap_density = densities
        self.input_density = densities[5] / numpy.abs(self.linear_response(self.noise_freq, 0, 5))

        # each detector's own rest current, and its step to the limited taps against the lone instance's
        self.detector_rest = numpy.asarray(sample["detector_rest_a"], dtype=float)
        limited_v = numpy.asarray(sample["detector_limited_v"], dtype=float)
        limited_a = numpy.asarray(sample["detector_limited_a"], dtype=float)
        if self.detector_rest.shape != (6,) or limited_v.shape != (2, 6) or limited_a.shape != (2, 6):
            raise ModelError("sample needs the rest current of six detectors and their currents with the taps limited both ways")
        if not (numpy.all(numpy.isfinite(limited_v)) and numpy.all(numpy.isfinite(limited_a))
                and numpy.all(numpy.isfinite(self.detector_rest))):
            raise ModelError("sample: a detector current is not finite")
        self.detector_step = limited_a.mean(axis=0) - self.detector_rest
        lone_step = []
        for index in range(6):
            law = detector["input"] if index == 0 else detector["tap"]
            xs, ys = table(law["input_v"], law["current_a"], "detector law")
            lone_step.append(numpy.interp(limited_v[:, index], xs, ys).mean() - numpy.interp(0.0, xs, ys))
        lone_step = numpy.array(lone_step)
        if numpy.any(self.detector_step <= 0) or numpy.any(lone_step <= 0):
            raise ModelError("sample: a detector's limited current is not over its rest current")
        self.detector_scale = self.detector_step / lone_step

        # pedestal: the model's rest reading is the chain's operating point
        self.pedestal_offset = 0.0
        rest_current = self.detector_currents(self.rest_taps(), carrier_peaks=numpy.zeros(6)).sum()
        wanted = numpy.interp(float(chain["out_v"]), self.filter_out, self.filter_current)
        self.pedestal_offset = wanted - rest_current

    # cell

    def transfer(self, volts):
        return numpy.interp(volts, self.cell_in, self.cell_out)

    def small_signal_gain(self, volts, step=1e-4):
        return float((self.transfer(volts + step) - self.transfer(volts - step)) / (2 * step))

    def load_table(self, cell):
        """The loaded cell's pole against the peak at its input, as a ratio to its pole at small signal.

        The tone deck's cell is the one of the DC law and the carrier gain, and its own detector is
        the one of the detector's law, so with the pole fixed this model gives that detector's step
        to within a scale. The scale is read where the cell and its load are linear (peaks up to
        LOAD_LINEAR_PEAK_V, steps of a twentieth of the largest or more), because a pole found from
        a step in the detector's transition would take up any such scale several times over. At
        every larger peak the pole is the one that gives the measured step over that scale, found by
        bisection on its logarithm and held at the search's ends. A step under the fixed pole's in the
        detector's transition is left to the detector's own law."""
        tone = cell["tone"]
        inputs, steps = table(tone["input_peak_v"], numpy.asarray(tone["detector_a"]) - float(tone["detector_rest_a"]),
                              "cell.tone")
        if numpy.any(steps <= 0):
            raise ModelError("cell.tone: a detector current at or below its rest")
        lag = -math.radians(float(cell["carrier_phase_deg"]))
        if not 0 < lag < math.pi / 2:
            return inputs, numpy.ones_like(inputs)
        pole = self.carrier_hz / math.tan(lag)
        scale = float(cell["carrier_gain"]) * math.sqrt(1 + (self.carrier_hz / pole) ** 2) / self.small_signal_gain(0.0)
        angle = 2 * math.pi * numpy.arange(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
        harmonics = numpy.arange(SAMPLES_PER_PERIOD // 2 + 1)
        rest = numpy.interp(0.0, *self.tap_law)

        def step(spectrum, ratio):
            wave = numpy.fft.irfft(spectrum / (1 + 1j * harmonics * self.carrier_hz / (pole * ratio)), SAMPLES_PER_PERIOD)
            peak = float(numpy.max(numpy.abs(wave - wave.mean())))
            return (detector_mean(self.tap_law, wave) - rest) * self.carrier_ratio(peak)

        spectra = [numpy.fft.rfft(self.transfer(scale * peak * numpy.sin(angle))) for peak in inputs]
        linear = (inputs <= LOAD_LINEAR_PEAK_V * (1 + 1e-6)) & (steps >= steps.max() / 20)
        if not numpy.any(linear):
            raise ModelError("cell.tone: no peak where the cell is linear and the detector's step can be read")
        gain = float(numpy.mean([wanted / step(spectrum, 1.0) for spectrum, wanted, chosen
                                 in zip(spectra, steps, linear) if chosen]))
        ratios = numpy.ones_like(inputs)
        for index in range(int(numpy.nonzero(linear)[0][-1]) + 1, len(inputs)):
            low, high = math.log(LOAD_RATIO_RANGE[0]), math.log(LOAD_RATIO_RANGE[1])
            for _ in range(40):
                middle = (low + high) / 2
                if gain * step(spectra[index], math.exp(middle)) < steps[index]:
                    low = middle
                else:
                    high = middle
            ratios[index] = math.exp((low + high) / 2)

        # the load only loses capacitance as the next pair is steered, so the pole never falls
        return inputs, numpy.maximum.accumulate(numpy.maximum(ratios, 1.0))

    def pole(self, index, frequencies, ratio=1.0):
        pole = self.stage_pole_hz[index] * ratio
        if math.isinf(pole):
            return numpy.ones_like(frequencies, dtype=complex)
        return 1 / (1 + 1j * frequencies / pole)

    def linear_response(self, frequencies, first, last):
        """Small-signal gain of the model from tap `first` to tap `last`, at the rest point."""
        response = numpy.ones_like(frequencies, dtype=complex)
        for index in range(first, last):
            operating = self.input_scale[index] * (self.tap_offset[index] + self.cell_offset[index])
            response = response * self.input_scale[index] * self.small_signal_gain(operating) * self.pole(index, frequencies)
        return response

    def cell_output(self, index, wave, sample_rate):
        """One cell's output for a periodic record at its input.

        The next pair's gate capacitance falls away as that pair is steered, so the pole of a cell
        that drives one rises once it limits. It takes the tone deck's ratio at the peak of a sine
        of the input's power."""
        count = len(wave)
        limited = self.transfer(self.input_scale[index] * (wave + self.cell_offset[index]))
        ratio = 1.0
        if index < LOADED_CELLS:
            ratio = float(numpy.interp(math.sqrt(2) * numpy.std(wave), self.load_peak_v, self.load_ratio))
        if ratio == 1.0:
            key = (index, count, sample_rate)
            if key not in self.pole_records:
                self.pole_records[key] = self.pole(index, numpy.fft.rfftfreq(count, 1 / sample_rate))
            response = self.pole_records[key]
        else:
            response = self.pole(index, numpy.fft.rfftfreq(count, 1 / sample_rate), ratio)
        return numpy.fft.irfft(numpy.fft.rfft(limited) * response, count)

    def propagate(self, input_wave, sample_rate, correction, lift=0.0, first=None):
        """Tap waveforms t0 to t5 for a periodic record at t0, with lift added at t1.

        first, cell 1's output for this record before the correction, may be passed in, because a
        balance search changes only the correction."""
        if first is None:
            first = self.cell_output(0, input_wave, sample_rate)
        taps = [input_wave, first + correction + lift]
        for index in range(1, 5):
            taps.append(self.cell_output(index, taps[-1], sample_rate))
        return taps

    def rest_taps(self):
        return [numpy.array([offset]) for offset in self.tap_offset]

    # detectors and reading

    def carrier_ratios(self):
        """Mean detector step at the carrier over the step that the DC law gives for the same sine, at each swept peak.

        Below a fiftieth of the carrier sweep's largest step the averaged currents carry more
        numerical noise than signal, so only the peaks above it are kept."""
        steps = self.carrier_current - self.carrier_current[0]
        if steps.max() <= 0:
            raise ModelError("the detector's carrier law has no step")
        reliable = numpy.nonzero(steps >= steps.max() / 50)[0]
        phase = numpy.linspace(0, 2 * math.pi, 256, endpoint=False)
        rest = numpy.interp(0.0, *self.tap_law)
        peaks = self.carrier_peak[reliable[0]:]
        static = numpy.array([detector_mean(self.tap_law, peak * numpy.sin(phase)) - rest for peak in peaks])
        if numpy.any(static <= 0):
            raise ModelError("the detector's DC law has no step at a swept carrier peak")
        return numpy.log(peaks), steps[reliable[0]:] / static

    def carrier_ratio(self, peak):
        """The ratio at one peak, interpolated over log peak and held beyond the reliable sweep.

        The ratio, not the carrier step, is interpolated: the step bends like v^2 and then
        saturates, and on the sweep's grid (1.46 a step) a straight line between its points
        errs by up to 2 %."""
        if self.carrier_ratio_table is None:
            self.carrier_ratio_table = self.carrier_ratios()
        log_peaks, ratios = self.carrier_ratio_table
        return float(numpy.interp(math.log(max(peak, 1e-12)), log_peaks, ratios))

    def detector_currents(self, taps, carrier_peaks):
        """Each detector's mean current: the lone instance's law, scaled to the sample's step, on the sample's rest."""
        currents = []
        for index, wave in enumerate(taps):
            law = self.input_law if index == 0 else self.tap_law
            rest = numpy.interp(0.0, *law)
            mean = detector_mean(law, wave)
            step = (mean - rest) * self.carrier_ratio(carrier_peaks[index])
            currents.append(self.detector_rest[index] + self.detector_scale[index] * step)
        return numpy.array(currents)

    def loop_lift(self, t5, periods):
        """The offset loop's residual output at the carrier, at t1, from t5's fundamental."""
        count = len(t5)
        phase = 2 * math.pi * periods * numpy.arange(count) / count
        fundamental = 2 * numpy.mean(t5 * numpy.exp(-1j * phase))
        return numpy.real(self.loop_feedback * fundamental * numpy.exp(1j * phase))

    def lifted_taps(self, input_wave, sample_rate, periods):
        """Balanced taps with the loop's carrier output at t1 found by fixed-point steps."""
        taps, correction = self.balanced_taps(input_wave, sample_rate)
        lift = 0.0
        for _ in range(LIFT_STEPS):
            lift = self.loop_lift(taps[5], periods)
            taps, correction = self.balanced_taps(input_wave, sample_rate, lift)
        return taps, lift

    def balanced_taps(self, input_wave, sample_rate, lift=0.0):
        """Taps with the offset loop's correction set so that t5's mean is its rest value."""
        target = self.tap_offset[5]
        first = self.cell_output(0, input_wave, sample_rate)
        error_at = lambda correction: self.propagate(input_wave, sample_rate, correction, lift, first)[5].mean() - target
        low, high = self.correction_rest - 0.05, self.correction_rest + 0.05
        low_error, high_error = error_at(low), error_at(high)
        if low_error * high_error > 0:
            raise ModelError("the offset loop cannot balance t5 within 50 mV of its rest correction")

        # regula falsi, Illinois variant
        side = 0
        for _ in range(BALANCE_STEPS):
            middle = (low * high_error - high * low_error) / (high_error - low_error)
            error = error_at(middle)
            if abs(error) < 1e-7:
                break
            if (error > 0) == (high_error > 0):
                high, high_error = middle, error
                if side == 1:
                    low_error /= 2
                side = 1
            else:
                low, low_error = middle, error
                if side == -1:
                    high_error /= 2
                side = -1
        else:
            raise ModelError("the offset loop's balance did not converge")
        return self.propagate(input_wave, sample_rate, middle, lift, first), middle

    def carrier_wave(self, level_vrms, periods):
        """t0 for a sine of level_vrms (source EMF, differential), before the chain's noise."""
        sample_rate = SAMPLES_PER_PERIOD * self.carrier_hz
        time = numpy.arange(periods * SAMPLES_PER_PERIOD) / sample_rate
        peak = level_vrms * math.sqrt(2) * self.input_gain
        return peak * numpy.sin(2 * math.pi * self.carrier_hz * time) + self.tap_offset[0]

    def reading(self, level_vrms, noise=False, seed=1):
        """Mean of out for a 10.7 MHz sine of level_vrms, with or without the chain's own noise."""
        sample_rate = SAMPLES_PER_PERIOD * self.carrier_hz
        taps, lift = self.lifted_taps(self.carrier_wave(level_vrms, 1), sample_rate, 1)
        peaks = [float(numpy.max(numpy.abs(tap - tap.mean()))) for tap in taps]
        if noise:
            count = NOISE_PERIODS * SAMPLES_PER_PERIOD
            wave = self.carrier_wave(level_vrms, NOISE_PERIODS)
            wave = wave + shaped_noise(self.input_density, self.noise_freq, count, sample_rate, seed)
            taps, _ = self.balanced_taps(wave, sample_rate, numpy.tile(lift, NOISE_PERIODS))
        total = self.detector_currents(taps, peaks).sum() + self.pedestal_offset
        return float(numpy.interp(total, self.filter_current, self.filter_out))

    def tap_noise_rms(self, tap):
        """Small-signal noise at a tap, the .noise integral."""
        density = self.tap_density[tap]
        return float(numpy.sqrt(numpy.trapezoid(density ** 2, self.noise_freq)))

    def law(self, levels, noise=False, seed=1):
        return [self.reading(level, noise=noise, seed=seed) for level in levels]

    def ripple_db(self, level_vrms, slope_v_db):
        """Peak ripple of out at twice the carrier as dB of input, through the filter's two poles."""
        count = SAMPLES_PER_PERIOD
        sample_rate = SAMPLES_PER_PERIOD * self.carrier_hz
        taps, _ = self.lifted_taps(self.carrier_wave(level_vrms, 1), sample_rate, 1)
        current = numpy.zeros(count)
        for index, tap in enumerate(taps):
            squares, currents = self.input_law if index == 0 else self.tap_law
            step = numpy.interp(numpy.square(tap), squares, currents) - currents[0]
            current += self.detector_rest[index] + self.detector_scale[index] * step
        spectrum = numpy.fft.rfft(current) / count * 2
        frequencies = numpy.fft.rfftfreq(count, 1 / sample_rate)
        transimpedance = numpy.gradient(self.filter_out, self.filter_current)
        dc_gain = numpy.interp(current.mean() + self.pedestal_offset, self.filter_current, transimpedance)
        poles = numpy.ones_like(frequencies, dtype=complex)
        for pole in self.filter_poles_hz:
            poles = poles / (1 + 1j * frequencies / pole)
        ripple = numpy.fft.irfft(spectrum * poles * count / 2, count) * abs(dc_gain)
        ripple = ripple - ripple.mean()
        return float(numpy.max(numpy.abs(ripple)) / slope_v_db)
