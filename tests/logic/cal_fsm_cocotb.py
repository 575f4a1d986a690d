import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, RisingEdge, Timer

from model.params import load
from model.search import BITS, sar, threshold_word
from model.slicer import Comparator, thresholds_mv

PERIOD_NS = 1000
OUTPUTS = ("cal_short", "cal_reset", "ota_hold", "trim", "done", "thr_sat")
SEED = 11
CALIBRATIONS = 200
OFFSET_SIGMA_MV = 0.45
SAMPLE_NS = 2              # outputs read this long after each CLK rise

# Edges counted from the pins' release, the first CLK rise after it being edge 1
EDGE_SYNC = 2              # second reset-synchroniser flop rises; the gate does not pass this edge
EDGE_CAL_RESET = 50
EDGE_OTA_HOLD = 52
EDGE_FIRST_TRIAL = 58
SETTLE = 10
EDGE_DONE = 120
GATED_AT_DONE = 118
EDGES = 125
THR_EDGES = 3              # a THR change reaches the trim word on this CLK rise after it

PARAMS = load(os.environ["MODEL_PARAMS"])


def lsb_mv(params):
    return float(np.mean(np.diff(thresholds_mv(params))))


def offset_for_code(params, code):
    """Extra offset that puts zero input midway between the thresholds of code and code + 1 (half a
    step above the top code's)."""
    thr = thresholds_mv(params)
    if code == len(thr) - 1:
        return -float(thr[code] + lsb_mv(params) / 2)
    return -float(thr[code] + thr[code + 1]) / 2


def expected_search(params, offset_mv, noise_mv, seed):
    comparator = Comparator(params, offset_mv, noise_mv, np.random.default_rng(seed))
    trials = []

    def decide(code):
        trials.append(code)
        return comparator.decide(0.0, code)

    return sar(decide), trials


def late_search(params, offset_mv):
    """The search with a comparator answering one window late: each window keeps its bit on the
    previous trial's answer (the first on the comparator's answer before the search)."""
    comparator = Comparator(params, offset_mv)
    previous = comparator.out
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        answer = comparator.decide(0.0, trial)
        if previous:
            code = trial
        previous = answer
    return code


class ModelComparator:
    """cmp from a model comparator at shorted input: one decision per trim word change, applied
    after the comparator delay."""

    def __init__(self, bench, offset_mv, noise_mv, seed, delay_ns=None):
        self.bench = bench
        self.comparator = Comparator(PARAMS, offset_mv, noise_mv, np.random.default_rng(seed))
        self.delay_ns = delay_ns if delay_ns is not None else PARAMS.delay_us * 1000.0
        self.codes = []
        self.pending = []
        bench.dut.cmp.value = self.comparator.out
        self.watcher = cocotb.start_soon(self.watch())

    async def watch(self):
        trim = self.bench.dut.trim
        while True:
            await trim.value_change
            if not trim.value.is_resolvable:
                self.bench.error(f"comparator asked with trim {trim.value}")
                continue
            code = int(trim.value)
            self.codes.append(code)
            decision = self.comparator.decide(0.0, code)
            self.pending = [task for task in self.pending if not task.done()]
            self.pending.append(cocotb.start_soon(self.answer(decision)))

    async def answer(self, decision):
        await Timer(self.delay_ns, unit="ns")
        self.bench.dut.cmp.value = decision

    def stop(self):
        self.watcher.cancel()
        for task in self.pending:
            if not task.done():
                task.cancel()


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.errors = []
        self.gated = 0
        self.changes = dict.fromkeys(OUTPUTS, 0)

    def error(self, text):
        self.errors.append(f"{get_sim_time('ns'):.0f} ns: {text}")

    def outputs(self):
        return {name: getattr(self.dut, name).value for name in OUTPUTS}

    def known(self):
        return all(value.is_resolvable for value in self.outputs().values())

    async def start(self):
        """Reset asserted before the first CLK edge; from then on every output must stay known."""
        dut = self.dut
        dut.trim_ovr.value = 0
        dut.trim_in.value = 0
        dut.thr.value = 0
        dut.cmp.value = 0
        dut.clk.value = 0
        await Timer(5, unit="ns")
        dut.rst_n.value = 0
        dut.en.value = 0
        await Timer(1, unit="ns")
        self.check_known("reset asserted")
        cocotb.start_soon(self.watch_outputs())
        cocotb.start_soon(self.count_gated())
        Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
        await self.cycles(4)
        self.check_reset_values("reset, clock running")
        if self.gated:
            self.error(f"{self.gated} gated-clock edges in reset")

    async def watch_outputs(self):
        signals = [getattr(self.dut, name) for name in OUTPUTS]
        last = [str(signal.value) for signal in signals]
        while True:
            await First(*(signal.value_change for signal in signals))
            for i, (name, signal) in enumerate(zip(OUTPUTS, signals)):
                if str(signal.value) != last[i]:
                    last[i] = str(signal.value)
                    self.changes[name] += 1
            self.check_known("output change")

    async def count_gated(self):
        while True:
            await RisingEdge(self.dut.gclk)
            self.gated += 1

    def check_known(self, where):
        if not self.known():
            self.error(f"{where}: unknown output {self.outputs()}")

    def check_reset_values(self, where):
        values = self.outputs()
        self.check_known(where)
        if not self.known():
            return
        got = {name: int(value) for name, value in values.items()}
        want = {"cal_short": 1, "cal_reset": 1, "ota_hold": 1, "trim": 0, "done": 0, "thr_sat": 0}
        if got != want:
            self.error(f"{where}: outputs {got}, want {want}")

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk)
        await Timer(SAMPLE_NS, unit="ns")

    async def assert_reset(self, pin, where):
        getattr(self.dut, pin).value = 0
        await Timer(1, unit="ns")
        self.check_reset_values(f"{where}: {pin} low")
        await self.cycles(3)
        self.check_reset_values(f"{where}: {pin} low, clock running")

    async def release(self, pin, after_edge_ns):
        """The other pin goes high first, while pin still holds the reset."""
        other = "en" if pin == "rst_n" else "rst_n"
        getattr(self.dut, pin).value = 0
        await Timer(1, unit="ns")
        getattr(self.dut, other).value = 1
        await RisingEdge(self.dut.clk)
        await Timer(after_edge_ns, unit="ns")
        getattr(self.dut, pin).value = 1
        return get_sim_time("ns")

    async def calibrate(self, comparator, pin="en", after_edge_ns=1, edges=EDGES, name="", thr=0):
        """Release the reset, follow EDGES CLK edges and check the schedule, with THR on the pins
        from DONE on (thr). Returns the search's code, the release time and the time of done."""
        gated0 = self.gated
        changes0 = dict(self.changes)
        trim0 = int(self.dut.trim.value)
        released = await self.release(pin, after_edge_ns)
        first = {}
        trims = []
        last_trim = 0
        gated_at = {}
        trim_at = {}
        sat_at = {}
        done_time = None
        for edge in range(1, edges + 1):
            await RisingEdge(self.dut.clk)
            edge_time = get_sim_time("ns")
            await Timer(SAMPLE_NS, unit="ns")
            values = self.outputs()
            if not self.known():
                self.error(f"{name} edge {edge}: unknown output {values}")
                return None, released, done_time
            gated_at[edge] = self.gated - gated0
            trim_at[edge] = int(values["trim"])
            sat_at[edge] = int(values["thr_sat"])
            if edge == EDGE_SYNC and int(self.dut.rst_sync_n.value) != 1:
                self.error(f"{name}: synchronised reset not released at edge {EDGE_SYNC}")
            for output, level in (("cal_reset", 0), ("ota_hold", 0), ("cal_short", 0), ("done", 1)):
                if output not in first and int(values[output]) == level:
                    first[output] = edge
                    if output == "done":
                        done_time = edge_time
            if edge < EDGE_DONE and int(values["trim"]) != last_trim:
                last_trim = int(values["trim"])
                trims.append((edge, last_trim))
            if edge < EDGE_DONE and sat_at[edge]:
                self.error(f"{name} edge {edge}: thr_sat 1 before done")

        want = {"cal_reset": EDGE_CAL_RESET, "ota_hold": EDGE_OTA_HOLD, "cal_short": EDGE_DONE,
                "done": EDGE_DONE}
        if edges >= EDGE_DONE and first != want:
            self.error(f"{name}: control edges {first}, want {want}")
        if edges >= EDGE_DONE and first.get("done"):
            at = gated_at[first["done"]]
            if at != GATED_AT_DONE or gated_at[first["done"] - 1] != GATED_AT_DONE - 1:
                self.error(f"{name}: done at gated-clock edge {at}, want {GATED_AT_DONE}")
            if self.gated - gated0 != GATED_AT_DONE:
                self.error(f"{name}: {self.gated - gated0} gated-clock edges by edge {edges}, "
                           f"want {GATED_AT_DONE} (clock not stopped)")
            for output in ("cal_short", "cal_reset", "ota_hold", "done"):
                if self.changes[output] - changes0[output] != 1:
                    self.error(f"{name}: {output} changed {self.changes[output] - changes0[output]} "
                               f"times, want once")
        trim_edges = [edge for edge, _ in trims]
        want_edges = [EDGE_FIRST_TRIAL + SETTLE * j for j in range(BITS) if
                      EDGE_FIRST_TRIAL + SETTLE * j <= edges]
        last_decision = EDGE_FIRST_TRIAL + SETTLE * BITS  # trim moves here only if bit 0 is cleared
        tail = trim_edges[len(want_edges):]
        if trim_edges[:len(want_edges)] != want_edges or tail not in ([], [last_decision]):
            self.error(f"{name}: trim changed at edges {trim_edges}, want {want_edges} and "
                       f"perhaps {last_decision}")

        # From DONE on: code plus THR, with thr_sat, reached in one change of the trim word
        want_changes = (trim0 != 0) + len(trims)
        if edges >= EDGE_DONE:
            code = trim_at[EDGE_DONE - 1]
            word, saturated = threshold_word(code, thr)
            wrong = [(edge, trim_at[edge], sat_at[edge]) for edge in range(EDGE_DONE, edges + 1)
                     if (trim_at[edge], sat_at[edge]) != (word, int(saturated))]
            if wrong:
                self.error(f"{name}: after done (edge, trim, thr_sat) {wrong[:3]}, want trim {word} "
                           f"thr_sat {int(saturated)} (code {code}, THR {thr})")
            want_changes += word != code
            if self.changes["thr_sat"] - changes0["thr_sat"] != int(saturated):
                self.error(f"{name}: thr_sat changed {self.changes['thr_sat'] - changes0['thr_sat']} "
                           f"times, want {int(saturated)}")
        else:
            code = int(self.dut.trim.value)
        if self.changes["trim"] - changes0["trim"] != want_changes:
            self.error(f"{name}: trim changed {self.changes['trim'] - changes0['trim']} times, "
                       f"{want_changes} seen on the edges")
        if comparator is not None:
            comparator.stop()
        return code, released, done_time

    async def after_rise(self, ns):
        await RisingEdge(self.dut.clk)
        await Timer(ns, unit="ns")

    def trim_log(self):
        """Every value that trim takes from now on, in order (unresolved values as text)."""
        log = [int(self.dut.trim.value)]

        async def follow():
            while True:
                await self.dut.trim.value_change
                value = self.dut.trim.value
                log.append(int(value) if value.is_resolvable else str(value))

        return log, cocotb.start_soon(follow())

    async def thr_in_run(self, code, old, new, after_edge_ns, name, first_mask=None):
        """In RUN with THR = old on the pins: THR goes to new after_edge_ns after a CLK rise (with
        first_mask, those bits first and the rest a cycle later). The trim word must hold code + old
        up to the THR_EDGES-th rise after the last change and hold code + new from it, with no other
        value between, DONE high and no gated-clock edge."""
        dut = self.dut
        gated0 = self.gated
        changes0 = dict(self.changes)
        log, follower = self.trim_log()
        old_word, old_sat = threshold_word(code, old)
        new_word, new_sat = threshold_word(code, new)
        await self.after_rise(after_edge_ns)
        if first_mask is not None:
            dut.thr.value = (old & ~first_mask) | (new & first_mask)
            await self.after_rise(after_edge_ns)
        dut.thr.value = new
        for rise in range(1, THR_EDGES + 3):
            await self.cycles(1)
            values = {name_: int(value) for name_, value in self.outputs().items()}
            want_word = new_word if rise >= THR_EDGES else old_word
            if values["trim"] != want_word:
                self.error(f"{name}: rise {rise} after the change, trim {values['trim']}, "
                           f"want {want_word}")
            want_sat = int(new_sat if rise >= THR_EDGES else old_sat)
            if values["thr_sat"] != want_sat:
                self.error(f"{name}: rise {rise}, thr_sat {values['thr_sat']}, want {want_sat}")
            if (values["done"], values["cal_short"], values["cal_reset"], values["ota_hold"]) != (1, 0, 0, 0):
                self.error(f"{name}: rise {rise}, left RUN: {values}")
        follower.cancel()
        want_log = [old_word] if old_word == new_word else [old_word, new_word]
        if log != want_log:
            self.error(f"{name}: trim took {log}, want {want_log}")
        if self.gated != gated0:
            self.error(f"{name}: {self.gated - gated0} gated-clock edges (a new search)")
        for output in ("cal_short", "cal_reset", "ota_hold", "done"):
            if self.changes[output] != changes0[output]:
                self.error(f"{name}: {output} moved")

    def finish(self, misses=()):
        problems = list(self.errors) + list(misses)
        for line in problems:
            self.dut._log.error(line)
        if problems:
            raise AssertionError(f"{len(problems)} failed checks, first: {problems[0]}")


@cocotb.test()
async def reset_known(dut):
    """Every output known from the moment reset is asserted, and at its reset value."""
    bench = Bench(dut)
    await bench.start()
    for _ in range(6):
        await bench.cycles(1)
        bench.check_reset_values("reset, after a CLK rise")
        await Timer(PERIOD_NS // 2, unit="ns")
        bench.check_reset_values("reset, CLK low")
    if bench.gated:
        bench.error(f"{bench.gated} gated-clock edges in reset")
    bench.finish()


@cocotb.test()
async def random_calibrations(dut):
    """Seeded offset and noise draws, released alternately by EN and RST_N at a seeded phase."""
    bench = Bench(dut)
    await bench.start()
    rng = np.random.default_rng(SEED)
    lsb = lsb_mv(PARAMS)
    thr = thresholds_mv(PARAMS)
    misses = []
    codes = []
    moved = 0
    for n in range(CALIBRATIONS):
        # offset inside the trim range; every fourth draw noise-free
        offset = rng.normal(0.0, OFFSET_SIGMA_MV)
        while not (thr[0] + offset < 0 < thr[-1] + offset):
            offset = rng.normal(0.0, OFFSET_SIGMA_MV)
        noise = 0.0 if n % 4 == 0 else rng.uniform(0.0, 1.5 * lsb)
        seed = int(rng.integers(2**31))
        phase = int(rng.integers(1, PERIOD_NS))
        pin = ("en", "rst_n")[n % 2]

        # The reference search draws from a generator seeded alike and asks for the same codes in the
        # same order, so with noise too both see the same decisions and the codes must match exactly.
        want, trials = expected_search(PARAMS, offset, noise, seed)
        moved += want != expected_search(PARAMS, offset, 0.0, seed)[0]
        comparator = ModelComparator(bench, offset, noise, seed)
        name = f"draw {n} (offset {offset:+.3f} mV, noise {noise:.3f} mV, {pin} at +{phase} ns)"
        code, _, _ = await bench.calibrate(comparator, pin, phase, name=name)
        if code != want or comparator.codes[:BITS] != trials:
            misses.append(f"{name}: code {code}, want {want}; trials {comparator.codes[:BITS]}, "
                          f"want {trials}")
        codes.append(code)
        await bench.assert_reset(pin, name)
    dut._log.info("%d calibrations, codes %d to %d, %d moved by noise, %d misses", CALIBRATIONS,
                  min(codes), max(codes), moved, len(misses))
    bench.finish(misses)


@cocotb.test()
async def en_after_done(dut):
    """Design review R13: EN low after DONE clears it; EN high again runs a full new calibration."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    for target in (45, 18):
        offset = offset_for_code(PARAMS, target)
        comparator = ModelComparator(bench, offset, 0.0, 1)
        code, _, _ = await bench.calibrate(comparator, "en", 300, name=f"calibration to {target}")
        if code != target:
            misses.append(f"EN again: code {code}, want {target}")
        await bench.assert_reset("en", f"after the calibration to {target}")
    bench.finish(misses)


@cocotb.test()
async def en_pulse_in_search(dut):
    """Design review R13: an EN pulse in SEARCH returns to START at once, then a full search."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    comparator = ModelComparator(bench, offset_for_code(PARAMS, 50), 0.0, 2)
    await bench.calibrate(comparator, "en", 100, edges=80, name="interrupted search")
    values = bench.outputs()
    if (int(values["cal_short"]), int(values["cal_reset"]), int(values["ota_hold"])) != (1, 0, 0):
        misses.append(f"not in SEARCH at edge 80: {values}")
    await Timer(200, unit="ns")
    bench.dut.en.value = 0
    await Timer(1, unit="ns")
    bench.check_reset_values("EN low in SEARCH, 1 ns later")
    await Timer(300, unit="ns")
    bench.check_reset_values("EN low in SEARCH, 301 ns later")
    comparator = ModelComparator(bench, offset_for_code(PARAMS, 27), 0.0, 3)
    code, _, _ = await bench.calibrate(comparator, "en", 200, name="search after the EN pulse")
    if code != 27:
        misses.append(f"after the EN pulse: code {code}, want 27")
    bench.finish(misses)


@cocotb.test()
async def release_near_edge(dut):
    """Design review R13: RST_N (and EN) released 1 ns before and 1 ns after a CLK edge."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    for pin in ("rst_n", "en"):
        spans = {}
        for side, after_edge_ns in (("before", PERIOD_NS - 1), ("after", 1)):
            comparator = ModelComparator(bench, offset_for_code(PARAMS, 37), 0.0, 4)
            name = f"{pin} 1 ns {side} an edge"
            code, released, done_time = await bench.calibrate(comparator, pin, after_edge_ns,
                                                               name=name)
            if code != 37:
                misses.append(f"{name}: code {code}, want 37")
            if done_time is not None:
                spans[side] = done_time - released
            await bench.assert_reset(pin, name)
        if len(spans) == 2 and abs(spans["after"] - spans["before"]) > PERIOD_NS + 2:
            misses.append(f"{pin}: release to done {spans['before']:.0f} ns and "
                          f"{spans['after']:.0f} ns, more than one edge apart")
        dut._log.info("%s: release to done %s ns", pin, spans)
    bench.finish(misses)


@cocotb.test()
async def settle_window(dut):
    """Design review R14: an answer 10 ns inside the 8-cycle window gives the code, one 10 ns
    outside gives the code of a comparator one window late."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    target = 45
    offset = offset_for_code(PARAMS, target)
    late = late_search(PARAMS, offset)
    for delay_ns, want in ((8 * PERIOD_NS - 10, target), (8 * PERIOD_NS + 10, late)):
        comparator = ModelComparator(bench, offset, 0.0, 5, delay_ns=delay_ns)
        code, _, _ = await bench.calibrate(comparator, "en", 1, name=f"answer {delay_ns} ns late")
        dut._log.info("comparator %d ns late: code %d", delay_ns, code)
        if code != want:
            misses.append(f"answer {delay_ns} ns late: code {code}, want {want}")
        await bench.assert_reset("en", f"answer {delay_ns} ns late")
    if late == target:
        misses.append(f"the late answer gives the right code {target}: no case")
    bench.finish(misses)


@cocotb.test()
async def done_edge(dut):
    """Design review R14: DONE on the 118th gated edge after the synchronised release, and no more."""
    bench = Bench(dut)
    await bench.start()
    gated0 = bench.gated
    comparator = ModelComparator(bench, offset_for_code(PARAMS, 31), 0.0, 6)
    await bench.calibrate(comparator, "rst_n", 1, edges=EDGE_DONE - 1, name="before done")
    misses = []
    if int(dut.done.value) != 0 or bench.gated - gated0 != GATED_AT_DONE - 1:
        misses.append(f"edge {EDGE_DONE - 1}: done {dut.done.value} after {bench.gated - gated0} "
                      f"gated edges, want 0 after {GATED_AT_DONE - 1}")
    await bench.cycles(1)
    if int(dut.done.value) != 1 or bench.gated - gated0 != GATED_AT_DONE:
        misses.append(f"edge {EDGE_DONE}: done {dut.done.value} after {bench.gated - gated0} "
                      f"gated edges, want 1 after {GATED_AT_DONE}")
    await bench.cycles(5)
    if bench.gated - gated0 != GATED_AT_DONE:
        misses.append(f"{bench.gated - gated0} gated edges 5 cycles after done, want {GATED_AT_DONE}")
    bench.finish(misses)


@cocotb.test()
async def quiet_after_done(dut):
    """After DONE, 100 CLK cycles with cmp toggling off the clock's grid: no output moves, no gated
    clock edge."""
    bench = Bench(dut)
    await bench.start()
    comparator = ModelComparator(bench, offset_for_code(PARAMS, 20), 0.0, 7)
    code, _, _ = await bench.calibrate(comparator, "en", 1, name="calibration before the quiet run")
    held = bench.outputs()
    changes0 = dict(bench.changes)
    gated0 = bench.gated
    level = 0
    end = get_sim_time("ns") + 100 * PERIOD_NS
    while get_sim_time("ns") < end:
        level ^= 1
        dut.cmp.value = level
        await Timer(370, unit="ns")
    await bench.cycles(1)
    misses = []
    if bench.outputs() != held or bench.changes != changes0:
        moved = {k: bench.changes[k] - changes0[k] for k in OUTPUTS}
        misses.append(f"outputs moved after done: {held} then {bench.outputs()}, changes {moved}")
    if bench.gated != gated0:
        misses.append(f"{bench.gated - gated0} gated-clock edges after done, want 0")
    if code != 20:
        misses.append(f"code {code}, want 20")
    bench.finish(misses)


# THRESHOLD PINS

async def calibrated(bench, target, thr, seed, name):
    """A calibration to target with THR = thr on the pins from before the release (EN low first if
    DONE is high)."""
    if int(bench.dut.done.value):
        await bench.assert_reset("en", f"{name}: before")
    bench.dut.thr.value = thr
    comparator = ModelComparator(bench, offset_for_code(PARAMS, target), 0.0, seed)
    code, _, _ = await bench.calibrate(comparator, "en", 300, name=name, thr=thr)
    return code


@cocotb.test()
async def thr_added_after_done(dut):
    """THR on the pins through the calibration: the search's word up to DONE, code plus THR from the
    DONE edge on, thr_sat low."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    for target, thr in ((31, 14), (20, 1), (37, 7), (10, 15), (44, 0), (0, 15)):
        name = f"code {target} THR {thr}"
        code = await calibrated(bench, target, thr, 20 + thr, name)
        if code != target:
            misses.append(f"{name}: code {code}, want {target}")
        dut._log.info("%s: trim %d at done", name, int(dut.trim.value))
        await bench.assert_reset("en", name)
    bench.finish(misses)


@cocotb.test()
async def thr_saturates(dut):
    """A sum above the top code holds the trim word at 63 with thr_sat high; a sum of exactly 63 does
    not set it; THR lowered in RUN clears it; reset clears it."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    for target, thr in ((48, 15), (49, 15), (63, 1), (55, 15)):
        name = f"code {target} THR {thr}"
        code = await calibrated(bench, target, thr, 30 + target, name)
        word, saturated = threshold_word(target, thr)
        got = (code, int(dut.trim.value), int(dut.thr_sat.value))
        if got != (target, word, int(saturated)):
            misses.append(f"{name}: code, trim, thr_sat {got}, want {(target, word, int(saturated))}")
        dut._log.info("%s: trim %d thr_sat %d", name, got[1], got[2])
    # code 55 held: THR 15 -> 8 (sum 63) -> 3 -> 15 in RUN
    previous = 15
    for thr in (8, 3, 15):
        await bench.thr_in_run(55, previous, thr, 400, f"code 55 THR {previous} to {thr}")
        previous = thr
    await bench.assert_reset("rst_n", "saturated, then RST_N")
    await bench.assert_reset("en", "saturated, then EN")
    bench.finish(misses)


@cocotb.test()
async def thr_change_in_run(dut):
    """THR changed after DONE at several phases of CLK: the sum reaches the trim word on the third
    CLK rise, in one step, with DONE high, cal_short low, no gated-clock edge and no new search.
    TRIM_OVR passes TRIM_IN unchanged whatever THR is."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    code = await calibrated(bench, 24, 0, 40, "code 24")
    if code != 24:
        misses.append(f"code {code}, want 24")
    previous = 0
    for thr, after_edge_ns in ((14, 300), (1, 1), (15, PERIOD_NS - 1), (7, 500), (0, 1)):
        await bench.thr_in_run(24, previous, thr, after_edge_ns,
                               f"THR {previous} to {thr} at +{after_edge_ns} ns")
        previous = thr
    dut.thr.value = 9
    await bench.cycles(THR_EDGES + 1)
    dut.trim_ovr.value = 1
    dut.trim_in.value = 5
    await Timer(1, unit="ns")
    if int(dut.trim.value) != 5:
        misses.append(f"TRIM_OVR with THR 9: trim {int(dut.trim.value)}, want TRIM_IN 5")
    dut.trim_ovr.value = 0
    await Timer(1, unit="ns")
    if int(dut.trim.value) != 33:
        misses.append(f"TRIM_OVR off with THR 9: trim {int(dut.trim.value)}, want 33")
    dut.trim_in.value = 0
    bench.finish(misses)


@cocotb.test()
async def thr_change_at_done(dut):
    """THR changed so that it reaches the sum on the DONE edge, or one edge either side: the trim
    word goes from the search's code to code plus the new THR, through at most code plus the old
    THR, and never elsewhere."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    for lead in (THR_EDGES - 1, THR_EDGES, THR_EDGES + 1):
        dut.thr.value = 2
        comparator = ModelComparator(bench, offset_for_code(PARAMS, 40), 0.0, 41)
        name = f"THR 2 to 11 {lead} edges before done"

        async def change_later():
            # the first rise seen is the one before the release (edge 0)
            for _ in range(EDGE_DONE - lead + 1):
                await RisingEdge(dut.clk)
            await Timer(300, unit="ns")
            dut.thr.value = 11

        changer = cocotb.start_soon(change_later())
        code, _, _ = await bench.calibrate(comparator, "en", 300, edges=EDGE_DONE - 1, name=name)
        log, follower = bench.trim_log()
        await bench.cycles(lead + 2)
        follower.cancel()
        changer.cancel()
        allowed = ([40, 51], [40, 42, 51])
        if code != 40 or log not in allowed:
            misses.append(f"{name}: code {code}, trim from edge {EDGE_DONE - 1} on {log}, want one "
                          f"of {allowed}")
        if int(dut.done.value) != 1 or int(dut.trim.value) != 51:
            misses.append(f"{name}: done {dut.done.value}, trim {int(dut.trim.value)}, want 1 and 51")
        await bench.assert_reset("en", name)
    bench.finish(misses)


@cocotb.test()
async def thr_through_calibration(dut):
    """THR held non-zero through whole calibrations (seeded offsets, with and without noise): the
    search's trials and code are those of the model's search, and THR is added only at DONE."""
    bench = Bench(dut)
    await bench.start()
    rng = np.random.default_rng(SEED + 1)
    lsb = lsb_mv(PARAMS)
    thr_mv = thresholds_mv(PARAMS)
    misses = []
    for n in range(16):
        offset = rng.normal(0.0, OFFSET_SIGMA_MV)
        while not (thr_mv[0] + offset < 0 < thr_mv[-1] + offset):
            offset = rng.normal(0.0, OFFSET_SIGMA_MV)
        noise = 0.0 if n % 2 == 0 else rng.uniform(0.0, 1.5 * lsb)
        seed = int(rng.integers(2**31))
        thr = 1 + n % 15
        pin = ("en", "rst_n")[n % 2]
        want, trials = expected_search(PARAMS, offset, noise, seed)
        dut.thr.value = thr
        comparator = ModelComparator(bench, offset, noise, seed)
        name = f"draw {n} (offset {offset:+.3f} mV, noise {noise:.3f} mV, THR {thr})"
        code, _, _ = await bench.calibrate(comparator, pin, 1 + 61 * n, name=name, thr=thr)
        if code != want or comparator.codes[:BITS] != trials:
            misses.append(f"{name}: code {code}, want {want}; trials {comparator.codes[:BITS]}, "
                          f"want {trials}")
        await bench.assert_reset(pin, name)
    bench.finish(misses)


@cocotb.test()
async def thr_en_around_change(dut):
    """EN around a THR change: EN low before a change in RUN is applied clears everything at once;
    THR changed while EN is low, or in START, is added at the next DONE; the search is unchanged."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    code = await calibrated(bench, 30, 3, 50, "code 30 THR 3")

    # change in RUN, EN low one cycle later
    await bench.after_rise(300)
    dut.thr.value = 12
    await Timer(PERIOD_NS, unit="ns")
    await bench.assert_reset("en", "THR 3 to 12 in RUN, EN low a cycle later")
    comparator = ModelComparator(bench, offset_for_code(PARAMS, 30), 0.0, 51)
    code, _, _ = await bench.calibrate(comparator, "en", 1, name="after EN, THR 12", thr=12)
    if code != 30:
        misses.append(f"after EN, THR 12: code {code}, want 30")

    # change while EN is low, EN high 3 ns later
    dut.en.value = 0
    await bench.cycles(2)
    bench.check_reset_values("EN low")
    await bench.after_rise(PERIOD_NS - 2)
    dut.thr.value = 5
    comparator = ModelComparator(bench, offset_for_code(PARAMS, 22), 0.0, 52)
    code, _, _ = await bench.calibrate(comparator, "en", 1, name="THR 5 set 3 ns before EN", thr=5)
    if code != 22:
        misses.append(f"THR 5 set with EN low: code {code}, want 22")

    # change in START
    await bench.assert_reset("en", "before a change in START")

    async def change_in_start():
        await Timer(10 * PERIOD_NS, unit="ns")
        dut.thr.value = 9

    cocotb.start_soon(change_in_start())
    comparator = ModelComparator(bench, offset_for_code(PARAMS, 41), 0.0, 53)
    code, _, _ = await bench.calibrate(comparator, "en", 300, name="THR 5 to 9 in START", thr=9)
    if code != 41:
        misses.append(f"THR 5 to 9 in START: code {code}, want 41")
    bench.finish(misses)


@cocotb.test()
async def thr_reset_near_change(dut):
    """RST_N asserted 1 ns after a THR change, 1 ns before and 1 ns after the rise that would apply
    it: the outputs take their reset values at once (thr_sat low), and the next calibration adds the
    new THR at DONE."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    previous = 2
    code = await calibrated(bench, 50, previous, 60, "code 50 THR 2")
    for thr, delay_ns in ((13, 1), (6, 2 * PERIOD_NS + 400 - 1), (10, 2 * PERIOD_NS + 400 + 1)):
        name = f"THR {previous} to {thr}, RST_N {delay_ns} ns later"
        await bench.after_rise(PERIOD_NS - 400)
        dut.thr.value = thr
        await Timer(delay_ns, unit="ns")
        await bench.assert_reset("rst_n", name)
        comparator = ModelComparator(bench, offset_for_code(PARAMS, 50), 0.0, 61 + thr)
        code, _, _ = await bench.calibrate(comparator, "rst_n", 1, name=f"{name}: calibration",
                                           thr=thr)
        if code != 50:
            misses.append(f"{name}: code {code}, want 50")
        previous = thr

    # THR changes 1 ns before RST_N is released
    await bench.assert_reset("rst_n", "before a release with THR changing")
    await bench.after_rise(PERIOD_NS - 2)
    dut.thr.value = 4
    comparator = ModelComparator(bench, offset_for_code(PARAMS, 50), 0.0, 70)
    code, _, _ = await bench.calibrate(comparator, "rst_n", 1, name="THR 4 at the release", thr=4)
    if code != 50:
        misses.append(f"THR 4 at the release: code {code}, want 50")
    bench.finish(misses)


@cocotb.test()
async def thr_bus_bit_by_bit(dut):
    """A THR bus that changes in two groups of bits on two successive CLK cycles: the mixed value is
    never applied; the new one is, on the third rise after its last bit."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    code = await calibrated(bench, 20, 5, 80, "code 20 THR 5")
    previous = 5
    for new, first_mask, after_edge_ns in ((10, 0b0011, 300), (5, 0b1100, 1), (15, 0b0101, PERIOD_NS - 1),
                                           (0, 0b1001, 500), (12, 0b0100, 300), (3, 0b1000, 1)):
        await bench.thr_in_run(code, previous, new, after_edge_ns,
                               f"THR {previous:04b} to {new:04b}, bits {first_mask:04b} first, "
                               f"+{after_edge_ns} ns", first_mask=first_mask)
        previous = new
    bench.finish(misses)
