"""HARLEV behavioural model."""

import json
import math
import sys
from pathlib import Path

import numpy as np

from .envelope import PERIOD, envelope

F0 = 2e6
VREF = 0.2
REFRESH = 1e-6
RESET = 125e-9

# Model time 0 is the sequencer's start S; the macro benches release PD 0.44 us earlier.
RELEASE = -0.44e-6
STEP = 1e-9


class ParameterError(ValueError):
    """A parameter file that is missing, unreadable or incomplete."""


# ---- parameters

def load_params(path):
    """Read a parameter file written by the model bench, checking every table."""
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such parameter file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: cannot read ({error})") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not a JSON parameter file ({error})") from None
    try:
        Model(params)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
    return params


def _array(params, *keys, ndim=1):
    value = params
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"no '{'.'.join(keys)}'")
        value = value[key]
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"'{'.'.join(keys)}' is not numeric") from None
    if array.ndim != ndim or not np.all(np.isfinite(array)):
        raise ParameterError(f"'{'.'.join(keys)}' is not a finite {ndim}-D table")
    return array


def _number(params, *keys):
    return float(_array(params, *keys, ndim=0))


def _grid(params, *keys, least=2):
    grid = _array(params, *keys)
    if len(grid) < least or np.any(np.diff(grid) <= 0):
        raise ParameterError(f"'{'.'.join(keys)}' must rise, with at least {least} points")
    return grid


# ---- model

class Model:
    """The AGC loop from its block parameters.

    Amplitudes are differential peaks in volts: a 40 mVpp input is a = 20 mV,
    and each detector stores crest minus trough, which is a again.
    """

    def __init__(self, params):
        if not isinstance(params, dict):
            raise ParameterError("parameters are not a table")
        self.corner = params.get("corner")
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("no 'corner'")

        # gain law: DC transfer of each chain over input differential and VCTRL
        self.vin = _grid(params, "vga", "vin_v", least=5)
        self.vctrl = _grid(params, "vga", "vctrl_v")
        shape = (len(self.vin), len(self.vctrl))
        self.tables = {}
        for name in ("stage1", "main", "aux_stage1", "aux"):
            table = _array(params, "vga", name, ndim=2)
            if table.shape != shape:
                raise ParameterError(f"'vga.{name}' is {table.shape}, the grids give {shape}")
            self.tables[name] = table
        if 0.0 not in self.vin:
            raise ParameterError("'vga.vin_v' holds no 0 V point")

        # main VGA response at the tone against DC
        self.response_vctrl = _grid(params, "vga", "response_vctrl_v")
        self.tone_ratio = _array(params, "vga", "main_tone_ratio")
        if self.tone_ratio.shape != self.response_vctrl.shape or np.any(self.tone_ratio <= 0):
            raise ParameterError("'vga.main_tone_ratio' must be positive, one value a response point")

        # detector
        self.det_vpp = _grid(params, "detector", "vpp_mv")
        self.capture_err = _array(params, "detector", "capture_err_mv")
        self.growth = _array(params, "detector", "growth_mv_per_us")
        for name, table in (("capture_err_mv", self.capture_err), ("growth_mv_per_us", self.growth)):
            if table.shape != self.det_vpp.shape:
                raise ParameterError(f"'detector.{name}' must have one value a level")
        self.hysteresis = _number(params, "detector", "hysteresis_mv") * 1e-3

        # error amplifier
        self.ea_gain = 10 ** (_number(params, "erramp", "gain_db") / 20)
        self.ea_pole1 = _number(params, "erramp", "pole1_hz")
        self.ea_pole2 = _number(params, "erramp", "pole2_hz")
        self.ea_offset = _number(params, "erramp", "offset_mv") * 1e-3
        self.ea_vctrl = _number(params, "erramp", "vctrl_v")
        if not (self.ea_gain > 1 and self.ea_pole1 > 0 and self.ea_pole2 > self.ea_pole1):
            raise ParameterError("'erramp' needs a gain above 0 dB and poles 0 < pole1 < pole2")

        # noise
        self.noise = params.get("noise")
        for key in ("vctrl_v", "gain_stage1", "gain_total", "source_nv", "stage1_nv", "stage2_nv",
                    "bias_nv"):
            value = _number(params, "noise", key)
            if key.startswith("gain") and value <= 0:
                raise ParameterError(f"'noise.{key}' must be positive")
        self.vdd = _number(params, "conditions", "vdd")

    # ---- gain law

    def check_input(self, vin):
        if np.any(vin < self.vin[0]) or np.any(vin > self.vin[-1]):
            raise ValueError(f"input beyond the gain law's {self.vin[0]:g} to {self.vin[-1]:g} V")

    def transfer(self, name, vctrl, vin):
        """Differential DC output of one chain, interpolated in VCTRL and input."""
        vctrl = np.clip(vctrl, self.vctrl[0], self.vctrl[-1])
        vin = np.asarray(vin, dtype=float)
        self.check_input(vin)
        columns = np.array([np.interp(vctrl, self.vctrl, row) for row in self.tables[name]])
        return np.interp(vin, self.vin, columns)

    def transfer_along(self, name, vctrl, vin):
        """Transfer at paired samples of VCTRL and input, for a waveform."""
        vctrl = np.clip(np.asarray(vctrl, dtype=float), self.vctrl[0], self.vctrl[-1])
        vin = np.asarray(vin, dtype=float)
        self.check_input(vin)
        row = np.clip(np.searchsorted(self.vin, vin) - 1, 0, len(self.vin) - 2)
        col = np.clip(np.searchsorted(self.vctrl, vctrl) - 1, 0, len(self.vctrl) - 2)
        u = (vin - self.vin[row]) / (self.vin[row + 1] - self.vin[row])
        w = (vctrl - self.vctrl[col]) / (self.vctrl[col + 1] - self.vctrl[col])
        table = self.tables[name]
        low = table[row, col] * (1 - w) + table[row, col + 1] * w
        high = table[row + 1, col] * (1 - w) + table[row + 1, col + 1] * w
        return low * (1 - u) + high * u

    def gain_db(self, name, vctrl, amplitude=None):
        """Gain of a chain in dB: small-signal, or large-signal at a peak amplitude."""
        step = amplitude if amplitude else self.vin[np.searchsorted(self.vin, 0.0) + 1]
        swing = self.transfer(name, vctrl, step) - self.transfer(name, vctrl, -step)
        return 20 * np.log10(np.abs(swing) / (2 * step))

    def tone_ratio_at(self, vctrl):
        return np.interp(vctrl, self.response_vctrl, self.tone_ratio)

    def main_out(self, vctrl, vin):
        """Main VGA output for the tone: its DC law scaled by its response at 2 MHz."""
        return self.tone_ratio_at(vctrl) * self.transfer_along("main", vctrl, vin)

    # ---- detector

    def capture_error(self, amplitude):
        """Stored minus true amplitude just after capture, V, against the peak amplitude."""
        vpp_mv = 2e3 * amplitude
        return 1e-3 * np.interp(np.log(vpp_mv), np.log(self.det_vpp), self.capture_err)

    def growth_rate(self, amplitude):
        """Growth of the stored amplitude in hold, V/s."""
        vpp_mv = 2e3 * amplitude
        return 1e3 * np.interp(np.log(vpp_mv), np.log(self.det_vpp), self.growth)

    # ---- error amplifier

    def erramp_dc(self, vaux):
        """VCTRL that the amplifier's DC gain sets for an auxiliary output."""
        return self.ea_vctrl + self.ea_gain * (VREF + self.ea_offset - vaux)

    # ---- static regulation

    def regulating_vctrl(self, stored):
        """VCTRL at which the auxiliary output meets the amplifier's DC law."""
        def mismatch(vctrl):
            return self.erramp_dc(self.transfer("aux", vctrl, stored)) - vctrl

        low, high = self.vctrl[0], self.vctrl[-1]
        if mismatch(low) < 0 or mismatch(high) > 0:
            raise ValueError(f"no regulating VCTRL for a stored {1e3 * stored:.4g} mV "
                             f"inside {low:g} to {high:g} V")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if mismatch(middle) > 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def regulated_vpp(self, vpp):
        """Output swing, Vpp, with the amplitude held as captured."""
        amplitude = vpp / 2
        vctrl = self.regulating_vctrl(amplitude + self.capture_error(amplitude))
        return self.main_swing(vctrl, amplitude), vctrl

    def main_swing(self, vctrl, amplitude):
        crest = self.transfer("main", vctrl, amplitude) - self.transfer("main", vctrl, -amplitude)
        return float(self.tone_ratio_at(vctrl) * crest)

    # ---- distortion

    def tone_output(self, vpp, periods=8, samples=256):
        """Main VGA output for ``periods`` of the tone at the gain that regulates ``vpp``.

        Returns time, output and VCTRL. The transfer is fitted with a 7th-order
        polynomial over 1.6 times the swing, because the table's straight
        segments would add harmonics of their own.
        """
        amplitude = vpp / 2
        _, vctrl = self.regulated_vpp(vpp)
        column = np.array([np.interp(vctrl, self.vctrl, row) for row in self.tables["main"]])
        inside = np.abs(self.vin) <= 1.6 * amplitude
        if np.count_nonzero(inside) < 9:
            raise ValueError(f"fewer than 9 gain-law points within 1.6 times a {1e3 * vpp:g} mVpp swing")
        fit = np.polynomial.Polynomial.fit(self.vin[inside], column[inside], 7)
        time = np.arange(periods * samples + 1) / (samples * F0)
        output = self.tone_ratio_at(vctrl) * fit(amplitude * np.sin(2 * np.pi * F0 * time))
        return time, output, vctrl

    # ---- loop in time

    def simulate(self, vpp_at, stop, start=RELEASE, dt=STEP):
        """Run the loop from power-down release to ``stop`` (s, model time).

        ``vpp_at(t)`` gives the input in Vpp. Returns a dict of arrays: time,
        input, output, vctrl, stored (the selected amplitude) and selected.
        """
        time = start + dt * np.arange(int(round((stop - start) / dt)) + 1)
        amplitude = np.array([vpp_at(t) for t in time]) / 2
        vin = amplitude * np.sin(2 * np.pi * F0 * time)
        self.check_input(vin)
        error = self.capture_error(amplitude)
        growth = self.growth_rate(amplitude) * dt / 2

        # error amplifier's two poles
        decay1 = 1 - math.exp(-2 * math.pi * self.ea_pole1 * dt)
        decay2 = 1 - math.exp(-2 * math.pi * self.ea_pole2 * dt)

        crest = np.zeros(2)
        trough = np.zeros(2)
        selected = 0
        vctrl = 0.0
        first = second = -self.ea_vctrl
        vctrl_of = np.empty_like(time)
        stored_of = np.empty_like(time)
        selected_of = np.empty(len(time), dtype=int)

        for index, t in enumerate(time):
            # Detectors: reset to VRST, else track the crest and trough. The
            # capture error is the one measured a period after the release,
            # so growth in hold starts there.
            for detector in (0, 1):
                if in_reset(detector, t):
                    crest[detector] = trough[detector] = 0.0
                    continue
                grow = growth[index] if since_release(detector, t) > PERIOD else 0.0
                half = 0.5 * (vin[index] + error[index])
                crest[detector] = max(crest[detector] + grow, half)
                trough[detector] = max(trough[detector] + grow, half - vin[index])
            stored = crest + trough

            selected = select(selected, stored, self.hysteresis, in_reset(selected, t))

            # auxiliary VGA, whose own poles near 60 MHz are left out, and error amplifier
            vaux = self.transfer_along("aux", vctrl, stored[selected])
            drive = self.ea_gain * (VREF + self.ea_offset - vaux)
            first += (drive - first) * decay1
            first = min(max(first, -self.ea_vctrl), self.vdd - self.ea_vctrl)
            second += (first - second) * decay2
            vctrl = self.ea_vctrl + second

            vctrl_of[index] = vctrl
            stored_of[index] = stored[selected]
            selected_of[index] = selected

        return {
            "time": time,
            "input": vin,
            "output": self.main_out(vctrl_of, vin),
            "vctrl": vctrl_of,
            "stored": stored_of,
            "selected": selected_of,
        }

    # ---- noise

    def noise_budget(self, vctrl):
        """Input-referred noise at 2 MHz by stage, nV/rtHz, at a VCTRL.

        Stage 2's own noise is referred to the input through stage 1's gain,
        which follows the gain law from the noise run's point; the source,
        stage 1 and the bias are taken as measured there.
        """
        noise = self.noise
        stage2_own = noise["stage2_nv"] * noise["gain_stage1"]
        change = self.gain_db("stage1", vctrl) - self.gain_db("stage1", noise["vctrl_v"])
        gain1 = noise["gain_stage1"] * 10 ** (change / 20)
        budget = {
            "source": noise["source_nv"],
            "stage1": noise["stage1_nv"],
            "stage2": stage2_own / gain1,
            "bias": noise["bias_nv"],
        }
        budget["total"] = math.sqrt(sum(value ** 2 for value in budget.values()))
        return budget


def select(selected, stored, hysteresis, resetting):
    """Comparator with hysteresis: the other detector once it stores more by the hysteresis.

    The mux never passes on a detector in reset.
    """
    other = 1 - selected
    if resetting or stored[other] > stored[selected] + hysteresis:
        return other
    return selected


def first_reset(detector):
    """Detector 1 resets at S + 0.5 us, detector 0 at S + 1 us, then each every 1 us."""
    return 0.5e-6 if detector == 1 else 1.0e-6


def in_reset(detector, t):
    if t < 0:
        return True
    if t < first_reset(detector):
        return False
    return (t - first_reset(detector)) % REFRESH < RESET


def since_release(detector, t):
    """Time since the detector's last reset ended, or since S."""
    if t < first_reset(detector) + RESET:
        return t
    return (t - first_reset(detector) - RESET) % REFRESH


# ---- figures of a run

def worst_period(result, end, span=1e-6):
    """Worst period's envelope, Vpp, in the ``span`` before ``end``, and its error in dB."""
    _, values = envelope(result["time"], result["output"], end - span, end, PERIOD)
    errors = 20 * np.log10(values / 0.4)
    worst = int(np.argmax(np.abs(errors)))
    return float(values[worst]), float(errors[worst])


def mean_envelope(result, end, span=1e-6):
    _, values = envelope(result["time"], result["output"], end - span, end, PERIOD)
    return float(np.mean(values))


def level_run(model, vpp, stop=4.5e-6):
    """The loop at a steady input from release to ``stop``.

    Raises ValueError when VCTRL ends outside the gain law's table, where the
    model would only hold the table's end values.
    """
    result = model.simulate(lambda t: vpp, stop)
    last = result["vctrl"][result["time"] >= stop - 1e-6]
    if last.min() < model.vctrl[0] or last.max() > model.vctrl[-1]:
        raise ValueError(f"at {1e3 * vpp:g} mVpp VCTRL ends at {last[-1]:.3f} V, outside the gain law's "
                         f"{model.vctrl[0]:g} to {model.vctrl[-1]:g} V")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "bench":
        from .modelbench import main as bench_main
        return bench_main(argv[1:])
    if argv and argv[0] == "report":
        from .modelreport import main as report_main
        return report_main(argv[1:])
    print("usage: python3 -m harlev.model {bench|report} ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
