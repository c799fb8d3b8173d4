"""Plant seen by the calibration logic: oscillator, force taps, pump and filter, injection, arbiter."""

import json
import math
import pathlib
import re
import sys

import numpy as np

from model import calibration, loop

TAP_FRACTIONS = (None, 0.25, 0.5, 0.75, None)
FORCE = {0: None, 1: 0.25, 2: 0.5, 3: 0.75}
WINDOW_PS = 60.0


def load_corner(path):
    data = json.loads(pathlib.Path(path).read_text())
    for key in ("corner", "vdd", "tuning", "beta", "delay_step_ps", "pump_gain", "fixed_delay_ps",
                "lock_point_ps", "arbiter_offset_ps", "tau_force_s"):
        if key not in data:
            raise KeyError(f"{path}: no {key}")
    for mode in calibration.MODES:
        rows = data["tuning"][mode]
        if len(rows) != calibration.BAND_CODES or any(len(row) != 5 for row in rows):
            raise ValueError(f"{path}: tuning of {mode} must be 32 codes of 5 points")
    return data


class Plant:
    """Oscillator phase in cycles, vctrl on C2 and C1 through R, tri-state PFD, injection pull."""

    def __init__(self, corner, mode, ref_scale=1.0, freq_offset=0.0):
        self.corner = corner
        self.mode = mode
        self.vdd = corner["vdd"]
        self.fref = calibration.FREF[mode] * ref_scale
        points = [0.2, 0.25 * self.vdd, 0.5 * self.vdd, 0.75 * self.vdd, 1.0]
        self.volts = np.array(points)
        self.tuning = np.array(corner["tuning"][mode])
        self.beta = corner["beta"][mode]
        self.step = corner["delay_step_ps"] * 1e-12
        self.fixed = corner["fixed_delay_ps"][mode] * 1e-12
        self.lock_point = corner["lock_point_ps"][mode] * 1e-12
        self.offset = corner["arbiter_offset_ps"] * 1e-12
        self.pump_gain = corner["pump_gain"]
        self.tau = corner["tau_force_s"]
        self.pump_offset = corner.get("pump_offset_ps", 0.0) * 1e-12
        self.freq_offset = freq_offset
        self.stuck_offset = None
        self.vctrl = 0.5 * self.vdd
        self.vc1 = self.vctrl
        self.phase = 0.0
        self.time = 0.0
        self.up_since = None
        self.down_since = None
        self.last_fdiv = -1.0
        self.fdiv_edges = 0
        self.next_fdiv = None
        self.error = 1.0

    def frequency(self, band):
        if self.stuck_offset is not None:
            # held off 32 fref whatever vctrl, as when the loop can no longer pull the oscillator
            return 32 * self.fref + self.stuck_offset
        return float(np.interp(self.vctrl, self.volts, self.tuning[band]) * 1e9) + self.freq_offset

    def advance(self, until, controls):
        """Move vctrl and the phase from self.time to until with the controls held."""
        dt = until - self.time
        if dt <= 0:
            return
        f = self.frequency(controls["band"])
        self.phase += f * dt
        tap = FORCE[controls["vforce"]]
        if tap is not None:
            decay = math.exp(-dt / self.tau)
            target = tap * self.vdd
            self.vctrl = target + (self.vctrl - target) * decay
            self.vc1 = target + (self.vc1 - target) * decay
        else:
            # charge sharing of C2 with C1 through R
            filt = loop.FILTER
            tau = filt.r * filt.c1 * filt.c2 / (filt.c1 + filt.c2)
            mean = (filt.c1 * self.vc1 + filt.c2 * self.vctrl) / (filt.c1 + filt.c2)
            decay = math.exp(-dt / tau)
            self.vctrl = mean + (self.vctrl - mean) * decay
            self.vc1 = mean + (self.vc1 - mean) * decay
        self.time = until

    def pump(self, seconds, controls):
        """Charge of one PFD pulse on C2, positive speeds the oscillator up."""
        if not controls["cp_en"]:
            return
        current = controls["icp"] * calibration.I_UNIT * self.pump_gain
        self.vctrl += current * seconds / loop.FILTER.c2

    def fdiv_time(self, controls):
        """Time of the next fdiv rising edge (the phase crosses the next multiple of 32)."""
        f = self.frequency(controls["band"])
        # count edges, not crossings: an injection pull back across a multiple of 32 after its edge
        # must not give that edge again
        cycles = max(32 * (self.fdiv_edges + 1) - self.phase, 0.0)
        return self.time + cycles / f

    def on_fdiv(self, controls):
        self.last_fdiv = self.time
        self.fdiv_edges += 1
        if not controls["loop_en"]:
            self.up_since = self.down_since = None
            return
        # the pump's static offset: zero net charge with fdiv this much behind the reference
        edge = self.time - self.pump_offset
        if self.up_since is not None:
            self.pump(edge - self.up_since, controls)
            self.up_since = None
        else:
            self.down_since = edge

    def on_ref(self, controls, next_fdiv):
        """Reference edge: arbiter and window, PFD, injection pull."""
        late = next_fdiv - self.time
        early = self.last_fdiv - self.time
        self.error = late if abs(late) < abs(early) else early
        if controls["loop_en"]:
            if self.down_since is not None:
                self.pump(-(self.time - self.down_since), controls)
                self.down_since = None
            else:
                self.up_since = self.time
        else:
            self.up_since = self.down_since = None
        if controls["inj_en"]:
            f = self.frequency(controls["band"])
            delay = controls["inj_dly"] * self.step + self.fixed
            # phase at the injection instant against the phase that puts fdiv on the reference
            theta = (self.phase + delay * f) - (self.lock_point * 32 * self.fref)
            e = theta - round(theta)
            self.phase -= self.beta / (2 * math.pi) * math.sin(2 * math.pi * e)
        return self.error + self.offset < 0, abs(self.error) < WINDOW_PS * 1e-12

    def timing_error(self, controls):
        """Injection timing error in seconds, wrapped by the oscillator period."""
        period = 1 / (32 * self.fref)
        delay = controls["inj_dly"] * self.step + self.fixed - self.lock_point
        return delay - period * round(delay / period)


def tuning_from_tank(folder):
    """freq0..freq4 of sweepNN_codeNN logs under folder, in GHz."""
    tuning = {}
    for mode, tag in (("m64", "64"), ("m50", "50")):
        rows = []
        for code in range(calibration.BAND_CODES):
            log = pathlib.Path(folder) / f"sweep{tag}_code{code:02d}" / f"sweep{tag}_code{code:02d}.log"
            text = log.read_text()
            values = [float(re.search(rf"^freq{k}\s*=\s*(\S+)", text, re.M).group(1)) / 1e9 for k in range(5)]
            rows.append([round(v, 5) for v in values])
        tuning[mode] = rows
    return tuning


if __name__ == "__main__":
    # python3 -m model.plant CORNER TANK_FOLDER OUT.json: fills the tuning of a corner file
    name, folder, out = sys.argv[1:4]
    path = pathlib.Path(out)
    data = json.loads(path.read_text()) if path.exists() else {}
    data["corner"] = name
    data["source"] = f"tuning: tank bench run {folder}, freq0..freq4 at 0.2, 0.25 vdd, 0.5 vdd, 0.75 vdd, 1.0 V"
    data["tuning"] = tuning_from_tank(folder)
    path.write_text(json.dumps(data, indent=1) + "\n")
