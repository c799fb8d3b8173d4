"""mlc_bbpd offset under the kit's mismatch models, with real reference and divider edges."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim

# The bench runs the reference at 833 MHz to save time. The decision is held long before the inputs fall.
# Against 500 MHz, samples 1 to 6 moved by -0.01 to +0.11 ps (typical), about one 0.25 ps step on
# one side. The decision is still read 0.8 ns after the edge, because at 0.6 ns early was still on its
# way in sample 1 at slow_hot, and at 0.4 ns in every sample at typical.
PERIOD = 1.2e-9
EDGE = 50e-12
# Source lags span +-64 ps, because under mismatch the receiver and the fdiv inverters alone can skew
# the pins by about 28 ps (sample 19 at slow_hot). The first run, at zero source lag, gives that skew,
# and the search then halves a window of +-8 ps about the pins' zero six times, to 0.25 ps. The second
# side starts from the first side's flip, +-1 ps, and halves three times. A sample's offset is the
# mean of 40 such flips over the 20 samples, so the 0.25 ps steps move the mean by about 0.01 ps.
SPAN_PS = 64.0
WINDOW_PS = 8.0
STEPS = 6
SECOND_PS = 1.0
SECOND_STEPS = 3
# Steps of at most 10 ps moved samples 1 to 6 by -0.11 to +0.07 ps against 5 ps, within one 0.25 ps
# step on one side, and took a third less time.
MAX_STEP = "10p"
START = 0.2e-9
JUDGE = 0.8e-9

PROBE = """  let lag = (lower + upper) / 2
  let t1 = {start} + 1e-12 * first
  let t2 = {start} + {period} + 1e-12 * lag
  let t1b = t1 + {edge}
  let t1c = t1 + {half_period}
  let t1d = t1c + {edge}
  let t2b = t2 + {edge}
  let t2c = t2 + {half_period}
  let t2d = t2c + {edge}
  alter @vdiv[pwl] = [ 0 {vdd_value} $&t1 {vdd_value} $&t1b 0 $&t1c 0 $&t1d {vdd_value} $&t2 {vdd_value} $&t2b 0 $&t2c 0 $&t2d {vdd_value} ]
  tran 5p {stop} 0 {max_step}
  meas tran early_end find v(early) at={judge}
  meas tran tref when v(ref_buf)=$&half rise=2
  meas tran tdiv when v(fdiv)=$&half rise=2
  if early_end > half
    let lower = lag
    let moved_low = 1
  else
    let upper = lag
    let moved_high = 1
  end
  let skew = 1e12 * (tdiv - tref) - lag"""

DECK = """mlc_bbpd arbiter offset, one mismatch sample
* cells: mlc_refbuf mlc_pulsegen mlc_lockdet mlc_bbpd
.option seed={seed}
vdd vdd 0 {{vdd}}
vhi hi 0 {{vdd}}
vlo lo 0 0

* reference through 50 ohm and the real receiver
vref ref_src 0 pwl({ref})
rref ref_src ref_in 50
xrefbuf ref_in ref_buf vdd 0 mlc_refbuf

* fdiv through a copy of mlc_tspc16's output buffer
* A kit inv_8 in its place gave fdiv an edge 8 ps faster and moved the offset by 1.7 ps.
vdiv div_src 0 pwl({div})
xbp1 div_mid div_src vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xbn1 div_mid div_src 0 0 sg13_lv_nmos w=1.2u l=0.13u
xbp2 fdiv div_mid vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=2
xbn2 fdiv div_mid 0 0 sg13_lv_nmos w=3.8u l=0.13u ng=2

* loads: pulse generator at code 0, lock detector, then PFD, TSPC, counter and wire as capacitance
xpulse ref_buf lo lo lo lo lo lo lo hi hi pulse_p pulse_n vdd 0 mlc_pulsegen
cpp pulse_p 0 100f
cpn pulse_n 0 50f
xlock ref_buf fdiv hi in_window vdd 0 mlc_lockdet
cref ref_buf 0 20f
cdiv fdiv 0 30f

xdut ref_buf fdiv early vdd 0 mlc_bbpd
cearly early 0 5f

.tran 5p {stop}

.control
let half = 0.5 * {vdd_value}
let found_low = vector(2)
let found_high = vector(2)
let results = vector(2)
let skews = vector(2)
let first = -50
let lower = -{span}
let upper = {span}
let moved_low = 0
let moved_high = 0
{probe}
let edge_low = -skew - {window}
let edge_high = -skew + {window}
if edge_low > lower
  let lower = edge_low
  let moved_low = 0
end
if edge_high < upper
  let upper = edge_high
  let moved_high = 0
end
repeat {steps}
{probe}
end
let found_low[0] = moved_low
let found_high[0] = moved_high
let skews[0] = skew
let centre = (lower + upper) / 2
let results[0] = centre + skew
let first = 50
let lower = centre - {second}
let upper = centre + {second}
let moved_low = 0
let moved_high = 0
repeat {second_steps}
{probe}
end
let found_low[1] = moved_low
let found_high[1] = moved_high
let skews[1] = skew
let results[1] = (lower + upper) / 2 + skew
let offset_ps = mean(results)
let hysteresis_ps = results[1] - results[0]
let found_0 = found_low[0] * found_high[0]
let found_1 = found_low[1] * found_high[1]
echo "offset_ps = $&offset_ps"
echo "hysteresis_ps = $&hysteresis_ps"
echo "found_0 = $&found_0"
echo "found_1 = $&found_1"
.endc
.end
"""


def pwl(start, vdd):
    """Two cycles, each falling at its start and rising half a period later, 50 ps edges."""
    points = [(0, vdd)]
    for cycle in range(2):
        rise = start + cycle * PERIOD
        points += [(rise, vdd), (rise + EDGE, 0), (rise + PERIOD / 2, 0), (rise + PERIOD / 2 + EDGE, vdd)]
    return " ".join(f"{time:.6g} {level:.4g}" for time, level in points)


def mismatch_header():
    """The run's model lines with the MOS sections swapped for their mismatch variants."""
    text, count = re.subn(r"(?im)^(\s*\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+mos_\w+?)(?<!_mismatch)\s*$",
                          r"\1_mismatch", sim.header())
    if count == 0:
        raise sim.SimError("no MOS corner section in the model lines to switch to mismatch")
    # signoff's model lines carry a seed of their own, which would give every sample the same draw
    return re.sub(r"(?im)^\s*\.option\s+seed\s*=\s*\S+\s*$\n?", "", text)


def sample(folder, seed, models=None):
    vdd = float(sim.corner()["vdd"])
    start = START
    ref = pwl(start, vdd)
    timing = dict(start=start, period=PERIOD, half_period=PERIOD / 2, edge=EDGE, max_step=MAX_STEP,
                  vdd_value=vdd, stop=f"{start + 1.5 * PERIOD + JUDGE + 0.1e-9:.4g}",
                  judge=f"{start + 1.5 * PERIOD + JUDGE:.4g}")
    probe = PROBE.format(**timing)
    deck = DECK.format(seed=seed, ref=ref, div=ref, span=SPAN_PS, window=WINDOW_PS, steps=STEPS,
                       second=SECOND_PS, second_steps=SECOND_STEPS, probe=probe, **timing)
    values, log = sim.run(deck, folder, f"sample{seed}", models=models)
    if missed := sim.failed_measures(log):
        raise sim.SimError(f"sample {seed}: measures found nothing: {', '.join(missed)}")
    if values.get("found_0") != 1:
        raise sim.SimError(f"sample {seed}: the flip lies outside +-{WINDOW_PS} ps of the pins' zero")
    if values.get("found_1") != 1:
        raise sim.SimError(f"sample {seed}: the second side's flip lies over {SECOND_PS} ps from the first's")
    return values["offset_ps"], values["hysteresis_ps"]


def measure(folder, samples=20, seed=1, workers=1):
    """Offset of each mismatch sample: the fdiv lag behind ref_buf at the pins where early flips."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = mismatch_header()
    with ThreadPoolExecutor(sim.workers(workers)) as pool:
        results = list(pool.map(lambda index: sample(folder / f"sample{seed + index}", seed + index, models),
                                range(samples)))
    offsets = np.array([offset for offset, _ in results])
    hysteresis = np.array([value for _, value in results])
    mean = float(offsets.mean())
    sigma = float(offsets.std(ddof=1))
    return dict(offset_ps=mean, sigma_ps=sigma, three_sigma_ps=abs(mean) + 3 * sigma,
                worst_ps=float(np.abs(offsets).max()), hysteresis_ps=float(np.abs(hysteresis).max()),
                offsets_ps=offsets.tolist())


def nominal(folder):
    """Offset and hysteresis of the arbiter on the corner's own models, without mismatch."""
    offset, hysteresis = sample(Path(folder), 0)
    return {"offset_ps": offset, "hysteresis_ps": hysteresis}


def main():
    folder = sim.ROOT / "build" / "runs" / "arbiter" / sim.corner()["name"]
    samples = int(os.environ.get("BBPD_SAMPLES", 20))
    try:
        result = measure(folder, samples=samples)
    except sim.SimError as error:
        sys.exit(f"arbiter: {error}")
    print("bbpd_offsets_ps = " + " ".join(f"{value:.3f}" for value in result["offsets_ps"]))
    print(f"bbpd_offset_ps = {result['offset_ps']:.4f}")
    print(f"bbpd_sigma_ps = {result['sigma_ps']:.4f}")
    print(f"bbpd_3sigma_ps = {result['three_sigma_ps']:.4f}")
    print(f"bbpd_worst_ps = {result['worst_ps']:.4f}")
    print(f"bbpd_hysteresis_ps = {result['hysteresis_ps']:.4f}")


if __name__ == "__main__":
    main()
