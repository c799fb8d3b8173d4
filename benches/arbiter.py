"""mlc_bbpd offset under the kit's mismatch models, with real reference and divider edges."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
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
# the pins by about 28 ps (sample 19 at slow_hot). The first run, at zero source lag, gives that skew.
# The first side's flip is then placed in a grid of 64 cells over +-8 ps about the pins' zero, the
# cells that six halvings of that window end in. Where zero lag falls inside the window, the first
# run's own decision cuts it there, as halving does. The second side's grid is the first side's cell
# centre +-1 ps in 8 cells. A sample's offset is the mean of 40 such flips over the 20 samples, so the
# 0.25 ps cells move the mean by about 0.01 ps.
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

# race reads after the second source edge, and the search on them
# The arbiter nodes part in proportion to the lag before they regenerate, so two runs give a secant
# step to the flip. The latest read with two runs inside LINEAR_V is used, because early reads cross
# zero up to 0.1 ps away from the flip. A cell boundary is taken from the reads alone when the flip
# lies further from it than MARGIN_PS plus three times the zero's drift over 10 ps plus a tenth of the
# secant's reach. Runs beyond FREE_RUNS on one side halve.
READS = [0.1e-9 + 0.01e-9 * step for step in range(51)]
LINEAR_V = 0.3
MARGIN_PS = 0.02
GUESS_PS = -0.7
FREE_RUNS = 6
MAX_RUNS = 16

PROBE = """let first = {first}
let lag = {lag!r}
let t1 = {start} + 1e-12 * first
let t2 = {start} + {period} + 1e-12 * lag
let t1b = t1 + {edge}
let t1c = t1 + {half_period}
let t1d = t1c + {edge}
let t2b = t2 + {edge}
let t2c = t2 + {half_period}
let t2d = t2c + {edge}
alter @vdiv[pwl] = [ 0 {vdd} $&t1 {vdd} $&t1b 0 $&t1c 0 $&t1d {vdd} $&t2 {vdd} $&t2b 0 $&t2c 0 $&t2d {vdd} ]
tran 5p {stop} 0 {max_step}
{judge}
meas tran tref when v(ref_buf)={half} rise=2
meas tran tdiv when v(fdiv)={half} rise=2
let skew = 1e12 * (tdiv - tref) - lag
let race = v(xdut.div_first_bar) - v(xdut.ref_first_bar)
{reads}
echo "run {number} $&early_end $&skew {values}"
destroy all
"""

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
.end
"""


@dataclass
class Run:
    lag: float
    above: bool
    skew: float
    races: list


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


class Session(sim.Piped):
    """One sample's deck in pipe mode, so that each run's lag can follow from the runs before it."""

    def __init__(self, deck, folder, name, models=None):
        super().__init__(deck, folder, name, models)
        self.count = 0

    def run(self, lag, first, judged=True):
        """One transient with fdiv's second cycle lag ps behind the reference at the sources. A run that is
        not judged stops 0.3 ns after the edge and leaves the decision open."""
        self.count += 1
        vdd = float(sim.corner()["vdd"])
        edge = START + 1.5 * PERIOD
        stop = edge + JUDGE + 0.1e-9 if judged else edge + 0.3e-9
        times = [edge + read for read in READS if edge + read < stop]
        commands = PROBE.format(
            first=first, lag=float(lag), start=START, period=PERIOD, half_period=PERIOD / 2, edge=EDGE,
            vdd=f"{vdd:g}", half=f"{0.5 * vdd:g}", stop=f"{stop:.4g}", max_step=MAX_STEP, number=self.count,
            judge=f"meas tran early_end find v(early) at={edge + JUDGE:.4g}" if judged else "let early_end = 0",
            reads="\n".join(f"meas tran race{index} find race at={time:.6g}" for index, time in enumerate(times)),
            values=" ".join(f"$&race{index}" for index in range(len(times))))
        found = self.send(commands, re.compile(rf"^run {self.count} (.*)$"))
        values = found[1].split()
        if len(values) != 2 + len(times):
            raise sim.SimError(f"{self.path}: a measure found nothing at lag {lag:.3f} ps")
        early_end, skew, *races = map(float, values)
        return Run(float(lag), early_end > 0.5 * vdd if judged else None, skew, races)


def linear(runs, read):
    """(lag, race) of the runs whose race at this read is still within LINEAR_V, nearest zero first."""
    return [(lag, race) for _, lag, race in sorted((abs(run.races[read]), run.lag, run.races[read]) for run in runs
                                                   if read < len(run.races) and abs(run.races[read]) < LINEAR_V)]


def secant(points):
    """Race voltage per ps of lag through the two points nearest zero, or None where they give none."""
    if len(points) < 2 or points[0][0] == points[1][0]:
        return None
    (lag_a, race_a), (lag_b, race_b) = points[:2]
    slope = (race_b - race_a) / (lag_b - lag_a)
    return slope if slope > 0 else None


def slopes(runs):
    """Race voltage per ps of lag at each read, from the two runs nearest the flip."""
    found = {read: secant(linear(runs, read)) for read in range(len(READS))}
    return {read: slope for read, slope in found.items() if slope}


def estimate(runs, known=None):
    """Lag where the race voltage crosses zero, and its uncertainty, from the latest usable reads.

    A single run in the linear range is stepped with the slope its read had on the other side."""
    found = []
    for read in reversed(range(len(READS))):
        points = linear(runs, read)
        if len(points) >= 2 and points[0][0] != points[1][0]:
            slope = secant(points)
            if slope is None:
                continue
            (lag_a, race_a), (lag_b, _) = points[:2]
            zero = lag_a - race_a / slope
            reach = (abs(zero - lag_a) + abs(zero - lag_b)) / 2
        elif points and known and known.get(read, 0) > 0:
            lag_a, race_a = points[0]
            zero = lag_a - race_a / known[read]
            reach = 2 * abs(zero - lag_a)
        else:
            continue
        found.append((zero, reach))
        if len(found) == 2:
            break
    if not found:
        return None
    (zero, reach), *rest = found
    drift = abs(zero - rest[0][0]) if rest else reach
    return zero, MARGIN_PS + 3 * drift + 0.1 * reach


def locate(run, lower, upper, cells, guess, runs=(), known=None, ends=None, trust=True):
    """Grid cell where the decision flips, the one that halving the window from lower to upper ends in.

    ends holds runs that decided an end of the window already. A boundary is settled once a run has
    decided it or, with trust, once the race reads place the flip inside the cell by more than their
    uncertainty. The cell is final when both its boundaries are settled and its odd one is decided,
    because halving decides that boundary last and its skew goes into the offset. Returns the cell's
    centre, that skew and the runs, or None when the flip lies outside the window."""
    runs = list(runs)
    given = dict(ends or {})
    decided = dict(given)
    low = max((index for index in decided if decided[index].above), default=0)
    high = min((index for index in decided if not decided[index].above), default=cells)
    pitch = (upper - lower) / cells
    misled = False
    for _ in range(MAX_RUNS):
        estimated = estimate(runs + [decided[index] for index in decided if index not in given], known)
        zero, spread = estimated if estimated else (guess, math.inf)
        cell = min(max(math.floor((zero - lower) / pitch), low), high - 1)
        bounds = [cell, cell + 1]
        odd = cell if cell % 2 else cell + 1
        inside = lower + cell * pitch - spread < zero < lower + (cell + 1) * pitch + spread
        settled = [end in decided or end in (0, cells)
                   or trust and not misled and inside and abs(zero - lower - end * pitch) > spread
                   for end in bounds]
        if all(settled) and odd in decided:
            break

        # With trust, the odd boundary goes first, as its skew is needed anyway. Without, the nearest.
        unsettled = [end for end, done in zip(bounds, settled) if not done] + ([odd] if odd not in decided else [])
        index = min(unsettled, key=lambda end: abs(lower + end * pitch - zero))
        if trust and odd not in decided:
            index = odd
        if len(decided) - len(given) >= FREE_RUNS or misled:
            index = (low + high) // 2
        decided[index] = result = run(lower + index * pitch)
        if result.above:
            low = index
        else:
            high = index
        if trust and estimated and abs(zero - result.lag) > spread and (zero > result.lag) != result.above:
            misled = True
    else:
        raise sim.SimError(f"the flip was not placed in {MAX_RUNS} runs")
    if any(end in (0, cells) and end not in decided for end in bounds):
        return None
    return lower + (cell + 0.5) * pitch, decided[odd].skew, runs + [decided[index] for index in decided
                                                                    if index not in given]


def sample(folder, seed, models=None):
    vdd = float(sim.corner()["vdd"])
    ref = pwl(START, vdd)
    deck = DECK.format(seed=seed, ref=ref, div=ref, stop=f"{START + 1.5 * PERIOD + JUDGE + 0.1e-9:.4g}")
    with Session(deck, folder, f"sample{seed}", models) as session:
        zero = session.run(0.0, -50, judged=False)
        lower, upper = -zero.skew - WINDOW_PS, -zero.skew + WINDOW_PS
        if lower < -SPAN_PS or upper > SPAN_PS:
            raise sim.SimError(f"sample {seed}: the pins' zero lies outside +-{SPAN_PS - WINDOW_PS} ps of source lag")

        # The zero-lag run decides too, and where zero lag falls inside the window, halving keeps
        # that decision as the window's end. Its short run serves when the race has settled by then.
        ends = {}
        if lower < 0 < upper:
            if abs(zero.races[-1]) < 0.5 * vdd:
                zero = session.run(0.0, -50)
            else:
                zero.above = zero.races[-1] < 0
            if zero.above:
                lower, ends = 0.0, {0: zero}
            else:
                upper, ends = 0.0, {2 ** STEPS: zero}
        first = locate(lambda lag: session.run(lag, -50), lower, upper, 2 ** STEPS, -zero.skew + GUESS_PS,
                       [zero], ends=ends)
        if first is None:
            raise sim.SimError(f"sample {seed}: the flip lies outside +-{WINDOW_PS} ps of the pins' zero")
        centre, skew, runs = first

        # On the second side early has to rise, and at slow_hot it rises too late for the judge when
        # the arbiter resolves late, so the decision flips 0.2 to 0.35 ps before the race's zero
        # (sample 7). The reads only pick the runs there, and both boundaries of the cell are run.
        guess = estimate(runs)
        second = locate(lambda lag: session.run(lag, 50), centre - SECOND_PS, centre + SECOND_PS, 2 ** SECOND_STEPS,
                        guess[0] if guess else centre, known=slopes(runs), trust=False)
        if second is None:
            raise sim.SimError(f"sample {seed}: the second side's flip lies over {SECOND_PS} ps from the first's")
    results = [centre + skew, second[0] + second[1]]
    return float(np.mean(results)), results[1] - results[0]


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
