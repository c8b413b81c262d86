# ============================================================================
# bench.py : cocotb cases of pll_ctrl around the loop model
# ============================================================================
import json
import math
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from elementring import vco
from elementring.model import ACQUISITION_LIMIT, Params, Plant, landing_window

REF_PERIOD_PS = 10_000
EDGE_GUARD_PS = 1
# pll_ctrl releases the pump on the falling reference edge
RELEASE_PS = REF_PERIOD_PS // 2
FLAG_DELAY_PS = 1_000
COUNT_TOLERANCE = 1
FINAL_WINDOW = 3
LOCK_LIMIT = 20e-6

STATES = {0: "bias", 1: "start", 2: "run_check", 3: "restart", 4: "settle", 5: "search",
          6: "close_wait", 7: "closed", 8: "cal_fail", 9: "rev_fail", 10: "align"}
# sequencer.sv parameters
ALIGN_LIMIT = 150
HOLD_SETTLE = 48
SEARCH_STEPS = {0: "bit3", 1: "bit2", 2: "bit1", 3: "bit0", 4: "chosen", 5: "neighbour",
                6: "decide", 7: "idle"}

# ---- register map ----
STATUS = 0x00
BAND = 0x01
FORCE = 0x02
COMMAND = 0x03
MON_NEAR = 0x04
MON_FAR = 0x05
COUNT = 0x06
CONTROL = 0x07
MON_DEV = 0x08

LOCK_BIT = 1 << 0
LOSS_BIT = 1 << 1
CAL_FAIL_BIT = 1 << 2
REV_FAIL_BIT = 1 << 3
MON_BUSY_BIT = 1 << 4
MON_DONE_BIT = 1 << 5
MON_FAIL_BIT = 1 << 6
REV_BIT = 1 << 7
LATE_BIT = 1 << 10
ACQ_BIT = 1 << 11


class BenchError(RuntimeError):
    pass


# ============================================================================
# Monitor comparator model
# ============================================================================
class Comparator:
    """mon_xor average and mon_cmp against mon_dac, one decision a reference cycle.

    The XOR of two phases s degrees apart is high s/180 of the time. The DAC
    spans XOR duty LOW to LOW + SPAN over its 256 codes. The exchange of the
    paths flips the sign of the path skew, and the offset is in DAC codes.
    """

    LOW = 0.15
    SPAN = 0.5

    def __init__(self, spacings, offset_codes, skew_degrees, tau_cycles=3.0):
        if len(spacings) != 8 or abs(sum(spacings) - 360) > 1e-9:
            raise BenchError("eight spacings summing to 360 degrees are needed")
        self.spacings = list(spacings)
        self.offset = offset_codes
        self.skew = skew_degrees
        self.decay = math.exp(-1 / tau_cycles)
        self.average = 0.0

    def level(self, select, far, swap):
        angle = self.spacings[select] + (self.spacings[(select + 1) % 8] if far else 0.0)
        angle += -self.skew if swap else self.skew
        return (angle / 180 - self.LOW) / self.SPAN * 256

    def clock(self, select, far, swap, dac):
        target = self.level(select, far, swap)
        self.average = target + (self.average - target) * self.decay
        return self.average + self.offset > dac

    def expected(self):
        return [s - 45.0 for s in self.spacings]


# ============================================================================
# Harness: reference clock, plant and comparator
# ============================================================================
class Harness:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.plant = None
        self.comparator = None
        self.inwin_stuck = None
        self.cycle = 0
        self.release = None
        self.log = []
        self.checks = []
        self.figures = {}
        self.unknown = 0
        self.task = None
        self.failure = None
        self.pending_mon = None

    # ---- checks ----
    def check(self, label, ok, detail=""):
        self.checks.append({"check": label, "pass": bool(ok), "detail": str(detail)})
        marker = "pass" if ok else "FAIL"
        self.dut._log.info(f"[{self.name}] {marker}: {label} {detail}")
        return ok

    # ---- per-cycle loop ----
    def start(self):
        self.task = cocotb.start_soon(self._run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def _read(self, handle):
        text = str(handle.value)
        if text.strip("01"):
            self.unknown += 1
            return None
        return int(text, 2)

    def _raise_failure(self):
        if self.failure is not None:
            raise BenchError(f"cycle loop stopped: {self.failure!r}")

    async def _run(self):
        try:
            await self._cycles()
        except Exception as error:  # handed to the case at its next wait
            self.failure = error

    async def _cycles(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            record = {
                "cycle": self.cycle,
                "band": self._read(dut.band),
                "bias_en": self._read(dut.bias_en),
                "hold": self._read(dut.hold),
                # the value that the pin takes at the next falling edge
                "cp_en": self._read(dut.u_sequencer.cp_en),
                "cp_en_pin": self._read(dut.cp_en),
                "osc_en": self._read(dut.osc_en),
                "mon": (self._read(dut.mon_sel), self._read(dut.mon_far),
                        self._read(dut.mon_swap), self._read(dut.mon_dac)),
                "mon_en": self._read(dut.mon_en),
                "state": self._read(dut.u_sequencer.state),
                "step": self._read(dut.u_search.phase),
                "search_count": self._read(dut.u_search.count_start),
                "lock": self._read(dut.u_lock.lock),
                "loss": self._read(dut.u_lock.loss_of_lock),
                "acq_fail": self._read(dut.u_lock.acq_fail),
                "count_busy": self._read(dut.u_count.busy),
                "rst_n": self._read(dut.rst_n),
            }

            out = None
            if self.plant is not None and self.release is not None:
                controls = (record["band"], record["hold"], record["cp_en"], record["osc_en"],
                            record["bias_en"])
                if None in controls:
                    raise BenchError(f"unknown control at cycle {self.cycle}: {controls}")
                # divider placed as the walk starts
                if record["state"] == 6 and isinstance(self.plant, ZeroReadingPlant):
                    self.plant.start_walk()
                out = self.plant.cycle(int(controls[0]), bool(controls[1]), bool(controls[2]),
                                       bool(controls[3]), bias_en=bool(controls[4]))
                record["inwin"] = out.inwin
                record["rev"] = out.rev
                record["div_edges"] = len(out.div_edges)
                record["phase_error"] = out.phase_error
                record["vctrl"] = out.vctrl
                record["vctrl_low"] = out.vctrl_low
                record["vctrl_high"] = out.vctrl_high
                record["settled"] = float(max(abs(x - self.plant.params.vmid) for x in self.plant.x))

            decision = None
            if self.comparator is not None:
                if self.pending_mon is not None and None not in self.pending_mon:
                    decision = self.comparator.clock(*self.pending_mon)
                self.pending_mon = record["mon"]

            self.log.append(record)
            cocotb.start_soon(self._drive(out, decision))

    async def _drive(self, out, decision):
        dut = self.dut
        events = []
        if out is not None:
            inwin = out.inwin if self.inwin_stuck is None else self.inwin_stuck
            events += [(FLAG_DELAY_PS, dut.rev, int(out.rev)), (FLAG_DELAY_PS, dut.inwin, int(inwin))]
            rises = [min(max(round(t * 1e12), EDGE_GUARD_PS), REF_PERIOD_PS - 2 * EDGE_GUARD_PS)
                     for t in out.div_edges]
            for index, rise in enumerate(rises):
                if index + 1 < len(rises):
                    half = (rises[index + 1] - rise) // 2
                    limit = rises[index + 1] - EDGE_GUARD_PS
                else:
                    half = REF_PERIOD_PS // 2
                    limit = REF_PERIOD_PS - EDGE_GUARD_PS
                fall = max(min(rise + half, limit), rise + EDGE_GUARD_PS)
                events += [(rise, dut.div_clk, 1), (fall, dut.div_clk, 0)]
        if decision is not None:
            events.append((FLAG_DELAY_PS, dut.mon_q, int(decision)))

        now = 0
        for when, handle, value in sorted(events, key=lambda event: event[0]):
            if when > now:
                await Timer(when - now, unit="ps")
                now = when
            handle.value = value

    # ---- register port ----
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        self._raise_failure()
        text = str(dut.reg_rdata.value)
        if text.strip("01"):
            raise BenchError(f"register {address:#04x} reads {text}")
        return int(text, 2)

    # ---- reset and waits ----
    async def reset(self, cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        await ClockCycles(dut.ref_clk, cycles)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        self.release = self.cycle + 1

    async def wait_for(self, predicate, limit):
        """Cycles until predicate(last record) holds, None after limit cycles."""
        for waited in range(limit):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            self._raise_failure()
            if self.log and predicate(self.log[-1]):
                return waited
        return None

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)
        await ReadOnly()
        self._raise_failure()

    # ---- log views ----
    def seconds(self, cycle):
        return (cycle - self.release) * REF_PERIOD_PS * 1e-12

    def since_release(self):
        return [r for r in self.log if r["cycle"] >= self.release]

    def first(self, predicate, records=None):
        for record in records if records is not None else self.since_release():
            if predicate(record):
                return record
        return None

    def state_times(self):
        times = {}
        for record in self.since_release():
            for key, table in (("state", STATES), ("step", SEARCH_STEPS)):
                value = record[key]
                label = f"{key}:{table.get(value, value)}"
                if value is not None and label not in times:
                    times[label] = self.seconds(record["cycle"])
        return times


# ============================================================================
# Expectations from the plant
# ============================================================================
def target(params):
    return params.divide * params.ref_hz


def band_frequencies(plant):
    vmid = plant.params.vmid
    return {band: curve(vmid) + plant.band_offset_hz for band, curve in plant.curves.items()}


def nearest_band(plant):
    frequencies = band_frequencies(plant)
    return min(frequencies, key=lambda band: abs(frequencies[band] - target(plant.params)))


def band_step(params, band):
    vmid = params.vmid
    curves = {code: points for code, points in params.tuning.items()}
    neighbour = band + 1 if band + 1 in curves else band - 1
    plant = Plant(params)
    return abs(plant.curves[neighbour](vmid) - plant.curves[band](vmid))


def load_params(case, folder):
    path = Path(case["params"])
    if not path.is_absolute():
        path = folder / path
    data = json.loads(path.read_text())
    return Params.from_json(json.dumps(data["params"] if "params" in data else data))


def across(plant, band):
    """The band's neighbour on the other side of the target."""
    above = band_frequencies(plant)[band] > target(plant.params)
    return band - 1 if above else band + 1


def count_hz(params):
    return target(params) / 256


def move_band_steps(params, band, step_hz):
    """Params whose step from band up to band + 1 at vmid is step_hz.

    Every band moves by its distance in codes from band times the change, so
    band itself stays put and every other step changes by the same amount.
    """
    if band + 1 not in params.tuning:
        raise BenchError(f"band {band} has no band above it")
    moved = Params.from_json(params.to_json())
    plant = Plant(params)
    change = step_hz - (plant.curves[band + 1](params.vmid) - plant.curves[band](params.vmid))
    moved.tuning = {code: [(v, f + (code - band) * change) for v, f in points]
                    for code, points in params.tuning.items()}
    return moved


class ZeroReadingPlant(Plant):
    """The plant with one band whose counts read exactly the target.

    In an open-loop dwell in zero_band the counter sees one div edge in the
    middle of every reference cycle, while the oscillator keeps its own
    frequency and phase. At the first cycle of the walk the divider is placed
    walk_phase of a reference period after the reference edge.
    """

    def __init__(self, params, *, zero_band, walk_phase, **options):
        super().__init__(params, **options)
        if zero_band not in self.curves or not 0 <= walk_phase < 1:
            raise BenchError("zero_band needs a tuning curve and walk_phase lies in 0 to 1")
        self.zero_band = zero_band
        self.walk_phase = walk_phase
        self.walk_pending = False
        self.walk_band = None

    def start_walk(self):
        if self.walk_band is None:
            self.walk_pending = True

    def cycle(self, band, hold, cp_en, osc_en, bias_en=True):
        if self.walk_pending and self.ringing:
            # the next div edge falls walk_phase after this cycle's reference edge
            rate = self.frequency(band) / self.params.divide
            self.phase = 1.0 - self.walk_phase * self.period * rate
            self.walk_pending = False
            self.walk_band = band
        out = super().cycle(band, hold, cp_en, osc_en, bias_en=bias_en)
        if band == self.zero_band and hold and not cp_en and self.ringing and not self.div_dead:
            out.div_edges = [0.5 * self.period]
        return out


def make_plant(case, params):
    options = dict(case.get("plant", {}))
    steps = options.pop("band_offset_steps", None)
    land = options.pop("land_offset_hz", None)
    decision = options.pop("landing_decision", None)
    zero = options.pop("zero_reading", None)
    options.setdefault("release_delay", RELEASE_PS * 1e-12)
    if zero is not None:
        # The nearest band sits error_counts from the target, the step up from
        # it is step_counts when given, and its counts read 0 whatever the phase.
        band = nearest_band(Plant(params))
        if "step_counts" in zero:
            params = move_band_steps(params, band, zero["step_counts"] * count_hz(params))
        plant = ZeroReadingPlant(params, zero_band=band, walk_phase=float(zero["walk_phase"]), **options)
        wanted = target(params) + zero["error_counts"] * count_hz(params)
        plant.band_offset_hz = wanted - plant.curves[band](params.vmid)
        if nearest_band(plant) != band:
            raise BenchError(f"band {band} is no longer the nearest after the zero_reading offsets")
        return plant
    plant = Plant(params, **options)
    if steps is not None:
        base = nearest_band(plant)
        plant.band_offset_hz = steps * band_step(params, base)
    if land is not None:
        # shift every band so the nearest one sits this far from the target
        base = nearest_band(plant)
        plant.band_offset_hz = target(params) + land - band_frequencies(plant)[base] + plant.band_offset_hz
    if decision is not None:
        # The target sits just nearer to one band than to its neighbour, and
        # both final counts slip one count the same way: the nearer band reads
        # one count farther, the neighbour one count nearer.
        base = nearest_band(plant)
        other = across(plant, base)
        frequencies = band_frequencies(plant)
        spread = abs(frequencies[other] - frequencies[base])
        margin = decision["margin_counts"] * target(params) / 256
        below = frequencies[base] < target(params)
        distance = spread / 2 - margin
        wanted = target(params) - distance if below else target(params) + distance
        plant.band_offset_hz += wanted - frequencies[base]
        slip = -1 if below else 1
        plant.count_slips = {base: slip, other: slip}
    return plant


# ============================================================================
# Shared checks
# ============================================================================
def check_outputs_known(h):
    h.check("no unknown output in any cycle", h.unknown == 0, f"{h.unknown} unknown reads")
    records = h.since_release() if h.release is not None else []
    late = sum(1 for before, after in zip(records, records[1:]) if after["cp_en_pin"] != before["cp_en"])
    h.check("cp_en pin follows the sequencer at the falling edge", late == 0, f"{late} cycles differ")


def check_reset_outputs(h):
    record = h.first(lambda r: True)
    ok = record is not None and record["hold"] == 1 and record["cp_en"] == 0 and record["osc_en"] == 0
    h.check("hold high, cp_en and osc_en low after reset", ok,
            None if record is None else (record["hold"], record["cp_en"], record["osc_en"]))


def check_bias_wait(h):
    bias = h.first(lambda r: r["bias_en"] == 1)
    h.check("bias_en high from the first cycle after reset", bias is not None and bias["cycle"] == h.release,
            None if bias is None else bias["cycle"] - h.release)
    rise = h.first(lambda r: r["osc_en"] == 1)
    if rise is None or bias is None:
        h.check("osc_en raised after the bias wait", False, "osc_en or bias_en never rose")
        return
    t = h.seconds(rise["cycle"]) - h.seconds(bias["cycle"])
    h.check("osc_en raised after the bias wait", t >= h.plant.params.t_bias,
            f"{t * 1e6:.2f} us after bias_en, bias {h.plant.params.t_bias * 1e6:.2f} us")


def closing_excursion(h, closing, lock):
    """Lowest and highest vctrl from closing to lock, inside the cycles too."""
    span = [r for r in h.log if closing["cycle"] <= r["cycle"] <= lock["cycle"]]
    return (min(r["vctrl_low"] for r in span), max(r["vctrl_high"] for r in span))


def check_first_count(h):
    record = h.first(lambda r: r["search_count"] == 1)
    if record is None:
        h.check("first band count after the hold settles", False, "no band count started")
        return
    # the hold offset may move the first 128-cycle count by a quarter count at most
    params = h.plant.params
    t = h.seconds(record["cycle"])
    shift = h.plant.curves[record["band"]].slope(params.vmid) * record["settled"]
    limit = target(params) / (4 * 128)
    h.check("first band count after the hold settles", t >= 1.5e-6 and shift <= limit,
            f"{t * 1e6:.2f} us from reset, nodes {record['settled'] * 1e3:.2f} mV from vmid, "
            f"{shift / 1e6:.2f} MHz")


def check_open_until_closed(h):
    records = h.since_release()
    closing = h.first(lambda r: r["state"] == 7)
    end = closing["cycle"] if closing else records[-1]["cycle"] + 1
    before = [r for r in records if r["cycle"] < end]
    ok = all(r["hold"] == 1 and r["cp_en"] == 0 for r in before)
    h.check("hold high and cp_en low until the loop closes", ok)
    if closing is not None:
        h.check("hold low and cp_en high together at closing",
                closing["hold"] == 0 and closing["cp_en"] == 1, (closing["hold"], closing["cp_en"]))
    return closing


def check_never_closed(h):
    records = h.since_release()
    h.check("loop never closed", all(r["hold"] == 1 and r["cp_en"] == 0 for r in records))
    h.check("lock never declared", all(r["lock"] == 0 for r in records))


def check_nearest_band(h, band):
    plant = h.plant
    frequencies = band_frequencies(plant)
    best = nearest_band(plant)
    tolerance = COUNT_TOLERANCE * target(plant.params) / 256
    error = abs(frequencies[band] - target(plant.params))
    least = abs(frequencies[best] - target(plant.params))
    h.figures["band"] = band
    h.figures["band_error_mhz"] = (frequencies[band] - target(plant.params)) / 1e6
    h.check("nearest band kept", error <= least + tolerance,
            f"band {band} at {frequencies[band] / 1e9:.4f} GHz, nearest {best} at "
            f"{frequencies[best] / 1e9:.4f} GHz")


def lock_record(h):
    return h.first(lambda r: r["lock"] == 1)


def check_lock_window(h, lock):
    records = h.since_release()
    index = next(i for i, r in enumerate(records) if r["cycle"] == lock["cycle"])
    # The detector counts only while the loop is closed; inwin may already be
    # high for a few cycles of close_wait, which the upper bound must not see.
    run = armed = 0
    for record in reversed(records[:index]):
        if not record.get("inwin"):
            break
        run += 1
        armed += record["state"] == 7
    h.check("lock after 64 consecutive cycles in window", run >= 64 and 64 <= armed <= 68,
            f"{run} cycles in window, {armed} of them closed")


async def check_status(h, lock, cal_fail, rev_fail, state):
    status = await h.read(STATUS)
    fields = (bool(status & LOCK_BIT), bool(status & CAL_FAIL_BIT), bool(status & REV_FAIL_BIT),
              status >> 12)
    h.check("status register", fields == (lock, cal_fail, rev_fail, state),
            f"lock, cal_fail, rev_fail, state = {fields}")
    return status


async def finish_lock(h, lock_limit=LOCK_LIMIT, hold_cycles=600):
    """Common end of a cold start that must lock and stay locked."""
    check_reset_outputs(h)
    check_bias_wait(h)
    check_first_count(h)
    closing = check_open_until_closed(h)
    lock = lock_record(h)
    if not h.check("lock declared", lock is not None and closing is not None):
        return None
    t_lock = h.seconds(lock["cycle"])
    h.figures["lock_time_s"] = t_lock
    h.figures["acquisition_cycles"] = lock["cycle"] - closing["cycle"]
    low, high = closing_excursion(h, closing, lock)
    h.figures["closing_vctrl_min_v"] = low
    h.figures["closing_vctrl_max_v"] = high
    h.check("lock within the cold-start limit", t_lock <= lock_limit, f"{t_lock * 1e6:.2f} us")
    check_lock_window(h, lock)
    check_nearest_band(h, closing["band"])

    band_register = await h.read(BAND)
    final_error = (band_register >> 8) - 256 if band_register >> 15 else band_register >> 8
    h.figures["final_count_error"] = final_error
    h.check("final count within its window", abs(final_error) <= FINAL_WINDOW, final_error)
    h.check("band register matches the band output", band_register & 0xF == closing["band"],
            f"{band_register:#06x}")

    await h.cycles(hold_cycles)
    after = [r for r in h.since_release() if r["cycle"] > lock["cycle"]]
    h.check(f"lock held for {hold_cycles} cycles", all(r["lock"] == 1 for r in after))
    last = h.log[-1]
    h.check("phase error inside the window at the end", abs(last["phase_error"]) < h.plant.params.window,
            f"{last['phase_error'] * 1e12:.1f} ps")
    await check_status(h, True, False, False, 7)
    status = await h.read(STATUS)
    h.check("no loss of lock", not status & LOSS_BIT)
    h.check("acquisition limit not reached", not status & ACQ_BIT, f"{status:#06x}")
    align = h.first(lambda r: r["state"] == 10)
    h.figures["align_cycles"] = None if align is None else closing["cycle"] - align["cycle"]
    h.figures["closed_late"] = int(bool(status & LATE_BIT))
    return lock


def osc_drops(h):
    """Lengths in cycles of osc_en low runs after its first rise."""
    records = h.since_release()
    runs, low, started = [], 0, False
    for record in records:
        if record["osc_en"] == 1:
            if started and low:
                runs.append(low)
            started, low = True, 0
        elif started:
            low += 1
    return runs


# ============================================================================
# Cases
# ============================================================================
async def case_cold_start(h, case):
    expect = case.get("expect", "lock")
    limit = int(case.get("limit_cycles", 3000))
    await h.reset()

    if expect == "lock":
        await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), limit)
        lock = await finish_lock(h, hold_cycles=int(case.get("hold_cycles", 600)))
        restarts = int(case.get("restarts", 0))
        drops = osc_drops(h)
        h.check(f"{restarts} restarts of at least 20 ns", len(drops) == restarts and all(d >= 2 for d in drops),
                f"osc_en low runs {drops}")
        if lock is not None:
            h.figures["band"] = h.first(lambda r: r["state"] == 7)["band"]
    else:
        failure = {"cal_fail": 8, "rev_fail": 9}[expect]
        await h.wait_for(lambda r: r["state"] in (7, 8, 9), limit)
        await h.cycles(50)
        check_reset_outputs(h)
        record = h.first(lambda r: r["state"] in (7, 8, 9))
        t = None if record is None else h.seconds(record["cycle"])
        h.check(f"{expect} reached", record is not None and record["state"] == failure,
                "none" if record is None else f"{STATES[record['state']]} at {t * 1e6:.2f} us")
        if "fail_within_us" in case and t is not None:
            h.check(f"{expect} within {case['fail_within_us']} us", t <= case["fail_within_us"] * 1e-6)
        check_never_closed(h)
        bits = {"cal_fail": (True, False), "rev_fail": (False, True)}[expect]
        await check_status(h, False, bits[0], bits[1], failure)
        if expect == "rev_fail":
            drops = osc_drops(h)
            h.check("two restarts of at least 20 ns", len(drops) == 2 and all(d >= 2 for d in drops),
                    f"osc_en low runs {drops}")
            status = await h.read(STATUS)
            h.check("restart count reads 2", (status >> 8) & 3 == 2, (status >> 8) & 3)
            h.check("no band count on a reversed ring",
                    h.first(lambda r: r["search_count"] == 1) is None)


async def case_div_dies(h, case):
    await h.reset()
    step = int(case.get("at_step", 1))
    reached = await h.wait_for(lambda r: r["step"] == step, 3000)
    h.check("search reached the step", reached is not None)

    # div_clk stops inside the gate, so the closing handshake is the one that hangs
    for _ in range(600):
        await h.cycles(1)
        if int(str(h.dut.u_count.state.value), 2) == 3:
            break
    await h.cycles(int(case.get("into_gate", 30)))
    h.plant.div_dead = True
    record = None
    waited = await h.wait_for(lambda r: r["state"] in (7, 8, 9), 600)
    if waited is not None:
        record = h.log[-1]
    h.check("cal_fail after div_clk stops", record is not None and record["state"] == 8,
            "none" if record is None else STATES[record["state"]])
    h.check("count timeout within 600 cycles", waited is not None, waited)
    await h.cycles(20)
    check_never_closed(h)
    await check_status(h, False, True, False, 8)


async def case_reset_mid_count(h, case):
    dut = h.dut
    await h.reset()
    reached = await h.wait_for(lambda r: r["step"] == 1, 3000)
    h.check("search reached its second count", reached is not None)
    await h.cycles(40)
    gate = int(str(dut.u_count.state.value), 2)
    h.check("reset lands inside a count", gate in (2, 3, 4), f"counter state {gate}")

    # reset between clock edges
    await Timer(3300, unit="ps")
    dut.rst_n.value = 0
    await Timer(100, unit="ps")
    during = (dut.hold.value, dut.cp_en.value, dut.osc_en.value, dut.band.value)
    h.check("outputs at rest during reset", [str(v) for v in during] == ["1", "0", "0", "1000"],
            [str(v) for v in during])
    await ClockCycles(dut.ref_clk, 3)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    h.release = h.cycle + 1

    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 3000)
    h.check("sequence restarted from the bias wait", h.since_release()[0]["state"] == 0)
    await finish_lock(h, hold_cycles=300)


async def case_dead_pump(h, case):
    await h.reset()
    closed = await h.wait_for(lambda r: r["state"] in (7, 8, 9), 3000)
    h.check("loop closed", closed is not None and h.log[-1]["state"] == 7)
    h.figures["band"] = h.log[-1]["band"]
    if h.plant is not None:
        check_nearest_band(h, h.log[-1]["band"])
    await h.cycles(int(case.get("hold_cycles", 1000)))
    records = h.since_release()
    h.check("lock never declared with a dead pump", all(r["lock"] == 0 for r in records))
    longest = run = 0
    for record in records:
        run = run + 1 if record.get("inwin") else 0
        longest = max(longest, run)
    h.figures["longest_inwin_run"] = longest
    status = await h.read(STATUS)
    h.check("lock bit reads 0", not status & LOCK_BIT)
    closing = h.first(lambda r: r["state"] == 7)
    if closing is not None and int(case.get("hold_cycles", 1000)) > ACQUISITION_LIMIT:
        check_acquisition_limit(h, closing)
        h.check("acquisition limit and loss of lock in STATUS",
                bool(status & ACQ_BIT) and bool(status & LOSS_BIT), f"{status:#06x}")
        after = [r for r in h.log if r["cycle"] >= closing["cycle"]]
        h.check("loop kept closed without recalibration",
                all(r["state"] == 7 and r["hold"] == 0 and r["cp_en"] == 1 for r in after))
        await h.write(COMMAND, 0x2)
        await h.cycles(4)
        status = await h.read(STATUS)
        h.check("both flags cleared by the command, and not raised again",
                not status & (ACQ_BIT | LOSS_BIT), f"{status:#06x}")


def check_acquisition_limit(h, closing):
    """The acquisition-limit flag and loss of lock rise ACQUISITION_LIMIT cycles after closing."""
    after = [r for r in h.log if r["cycle"] >= closing["cycle"]]
    flag = h.first(lambda r: r["acq_fail"] == 1, after)
    loss = h.first(lambda r: r["loss"] == 1, after)
    wait = None if flag is None else flag["cycle"] - closing["cycle"]
    h.figures["acquisition_limit_cycles"] = wait
    h.check(f"acquisition limit flagged {ACQUISITION_LIMIT} cycles after closing",
            wait == ACQUISITION_LIMIT, wait)
    h.check("loss of lock raised with it or before", loss is not None and flag is not None
            and loss["cycle"] <= flag["cycle"], None if loss is None else loss["cycle"] - closing["cycle"])
    return flag


async def case_acquisition(h, case):
    """A dead pump after closing: the acquisition limit reopens the loop and the
    search runs again; with the pump then healthy the part locks."""
    await h.reset()
    await h.write(CONTROL, 1)
    closed = await h.wait_for(lambda r: r["state"] in (7, 8, 9), 3000)
    closing = h.log[-1] if closed is not None else None
    if not h.check("loop closed", closing is not None and closing["state"] == 7):
        return
    check_nearest_band(h, closing["band"])
    opened = await h.wait_for(lambda r: r["hold"] == 1 or r["lock"] == 1, ACQUISITION_LIMIT + 50)
    h.check("lock never declared with a dead pump",
            all(r["lock"] == 0 for r in h.log if r["cycle"] >= closing["cycle"]))
    if not h.check("loop reopened", opened is not None and h.log[-1]["hold"] == 1):
        return
    reopen = h.log[-1]
    check_acquisition_limit(h, closing)
    h.figures["reopen_cycles"] = reopen["cycle"] - closing["cycle"]
    h.check("hold high, cp_en low and settle on the loss",
            reopen["state"] == 4 and reopen["cp_en"] == 0 and reopen["cycle"] - closing["cycle"]
            == ACQUISITION_LIMIT, (STATES.get(reopen["state"]), reopen["cp_en"],
                                   reopen["cycle"] - closing["cycle"]))
    status = await h.read(STATUS)
    h.check("acquisition limit and loss of lock in STATUS, no lock",
            bool(status & ACQ_BIT) and bool(status & LOSS_BIT) and not status & LOCK_BIT, f"{status:#06x}")

    if case.get("pump_recovers", True):
        h.plant.pump_dead = False
    begin = reopen["cycle"]
    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 3000)
    later = [r for r in h.log if r["cycle"] >= begin]
    counts = [r for r in later if r["search_count"] == 1]
    h.check("band searched again", len(counts) >= 4, f"{len(counts)} counts")
    h.check("the new search's first count starts on an idle counter",
            bool(counts) and counts[0]["count_busy"] == 0,
            None if not counts else f"{counts[0]['cycle'] - begin} cycles after the loss")
    h.check("ring kept running", not osc_drops(h), osc_drops(h))
    relock = h.first(lambda r: r["lock"] == 1, later)
    if not h.check("lock after the new search with the pump healthy", relock is not None):
        return
    again = h.first(lambda r: r["state"] == 7, later)
    check_nearest_band(h, again["band"])
    h.figures["acquisition_cycles"] = relock["cycle"] - again["cycle"]
    h.figures["relock_time_s"] = h.seconds(relock["cycle"])
    await h.cycles(int(case.get("hold_cycles", 200)))
    h.check("lock held after the relock", all(r["lock"] == 1 for r in h.log if r["cycle"] >= relock["cycle"]))
    status = await h.read(STATUS)
    h.check("both flags stay set until cleared", bool(status & ACQ_BIT) and bool(status & LOSS_BIT)
            and bool(status & LOCK_BIT), f"{status:#06x}")
    await h.write(COMMAND, 0x2)
    status = await h.read(STATUS)
    h.check("both flags cleared by the command", not status & (ACQ_BIT | LOSS_BIT) and bool(status & LOCK_BIT),
            f"{status:#06x}")


async def case_ring_stops(h, case):
    """div_clk dies after closing, before lock: the failed drift count or the
    acquisition limit raises loss of lock."""
    recalibrate = bool(case.get("recalibrate", False))
    await h.reset()
    if recalibrate:
        await h.write(CONTROL, 1)
    closed = await h.wait_for(lambda r: r["state"] in (7, 8, 9), 3000)
    closing = h.log[-1] if closed is not None else None
    if not h.check("loop closed", closing is not None and closing["state"] == 7):
        return
    await h.cycles(int(case.get("after_cycles", 10)))
    h.check("no lock yet when the ring stops", h.log[-1]["lock"] == 0)
    h.plant.div_dead = True
    begin = h.cycle
    raised = await h.wait_for(lambda r: r["loss"] == 1, ACQUISITION_LIMIT + 50)
    loss = h.log[-1] if raised is not None else None
    delay = None if loss is None else loss["cycle"] - begin
    h.figures["loss_cycles"] = delay
    h.check("loss of lock raised within the acquisition limit of closing",
            loss is not None and loss["cycle"] - closing["cycle"] <= ACQUISITION_LIMIT,
            None if loss is None else f"{delay} cycles after div_clk stopped, "
            f"{loss['cycle'] - closing['cycle']} after closing")
    if loss is None:
        return
    # a drift count fails within its 256-cycle gate and the 32-cycle timeout
    h.figures["by_count_fail"] = int(not loss["acq_fail"])
    h.check("raised by the failed drift count", not loss["acq_fail"] and delay <= 256 + 32 + 8, delay)
    h.check("lock never declared", all(r["lock"] == 0 for r in h.since_release()))

    if recalibrate:
        opened = h.first(lambda r: r["hold"] == 1, [r for r in h.log if r["cycle"] >= loss["cycle"]])
        h.check("loop opened on the loss", opened is not None and opened["cycle"] == loss["cycle"]
                and opened["cp_en"] == 0, None if opened is None else opened["cycle"] - loss["cycle"])
        waited = await h.wait_for(lambda r: r["state"] in (7, 8, 9), 1500)
        h.check("the new search ends in cal_fail with the ring stopped",
                waited is not None and h.log[-1]["state"] == 8,
                None if waited is None else STATES[h.log[-1]["state"]])
        await h.cycles(20)
        after = [r for r in h.log if r["cycle"] >= loss["cycle"]]
        h.check("loop stays open", all(r["hold"] == 1 and r["cp_en"] == 0 for r in after))
        status = await check_status(h, False, True, False, 8)
        h.check("loss of lock in STATUS", bool(status & LOSS_BIT), f"{status:#06x}")
    else:
        # still closed, so the acquisition limit follows
        await h.wait_for(lambda r: r["acq_fail"] == 1, ACQUISITION_LIMIT + 50)
        check_acquisition_limit(h, closing)
        h.check("loop kept closed without recalibration",
                all(r["state"] == 7 for r in h.log if r["cycle"] >= closing["cycle"]))
        status = await check_status(h, False, False, False, 7)
        h.check("loss of lock and acquisition limit in STATUS",
                bool(status & LOSS_BIT) and bool(status & ACQ_BIT), f"{status:#06x}")


async def case_pump_failure(h, case):
    await h.reset()
    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 3000)
    lock = lock_record(h)
    if not h.check("lock declared", lock is not None):
        return
    await h.cycles(100)

    # three cycles out of the window are tolerated
    h.inwin_stuck = False
    await h.cycles(3)
    h.inwin_stuck = None
    await h.cycles(20)
    h.check("lock kept through three cycles out of window",
            all(r["lock"] == 1 for r in h.log if r["cycle"] > lock["cycle"]))

    # pump fails, and a reference step shows it
    h.plant.pump_dead = True
    h.plant.step_reference(float(case.get("step_s", 300e-12)))
    start = h.cycle
    await h.wait_for(lambda r: r["lock"] == 0, 40)
    out = next((r["cycle"] for r in h.log if r["cycle"] > start and r.get("inwin") is False), None)
    drop = next((r["cycle"] for r in h.log if r["cycle"] > start and r["lock"] == 0), None)
    # four cycles low, then two synchroniser flops and the lock flop
    delay = None if out is None or drop is None else drop - out
    h.check("lock dropped on the fourth cycle out of window", delay is not None and 4 <= delay <= 7,
            f"{delay} cycles after inwin fell")
    status = await h.read(STATUS)
    h.check("loss of lock raised", bool(status & LOSS_BIT) and not status & LOCK_BIT, f"{status:#06x}")
    await h.cycles(200)
    h.check("no relock while the pump is dead",
            all(r["lock"] == 0 for r in h.log if r["cycle"] > start + 10))

    # recovery
    h.plant.pump_dead = False
    waited = await h.wait_for(lambda r: r["lock"] == 1, 2000)
    h.check("relock after the pump recovers", waited is not None,
            None if waited is None else f"{waited * REF_PERIOD_PS * 1e-6:.2f} us")
    status = await h.read(STATUS)
    h.check("loss of lock stays set until cleared", bool(status & LOSS_BIT) and bool(status & LOCK_BIT),
            f"{status:#06x}")
    await h.write(COMMAND, 0x2)
    status = await h.read(STATUS)
    h.check("loss of lock cleared by the command", not status & LOSS_BIT and bool(status & LOCK_BIT),
            f"{status:#06x}")


async def case_drift(h, case):
    await h.reset()
    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 3000)
    lock = lock_record(h)
    if not h.check("lock declared", lock is not None):
        return
    await h.cycles(100)

    # inwin stuck high while the frequency walks away
    band = h.log[-1]["band"]
    moved = band + 2 if band <= 13 else band - 2
    h.inwin_stuck = True
    h.plant.pump_dead = True
    await h.write(FORCE, 1 | (moved << 4))
    waited = await h.wait_for(lambda r: r["lock"] == 0, 700)
    h.check("drift count drops lock with inwin stuck high", waited is not None, waited)
    status = await h.read(STATUS)
    h.check("loss of lock raised by the drift count", bool(status & LOSS_BIT), f"{status:#06x}")


async def case_registers(h, case):
    dut = h.dut
    await h.reset()
    await h.cycles(1)

    # values after reset
    expected = {STATUS: 0x0000, BAND: 0x0088, FORCE: 0x0000, COMMAND: 0x0000, MON_NEAR: 0,
                MON_FAR: 0, COUNT: 0x7000, 0x07: 0}
    expected.update({MON_DEV + k: 0 for k in range(8)})
    expected.update({address: 0 for address in range(0x10, 0x20)})
    wrong = {}
    for address, value in expected.items():
        read = await h.read(address)
        if read != value:
            wrong[address] = (read, value)
    h.check("every register reads its reset value", not wrong,
            {f"{a:#04x}": f"{r:#06x} not {v:#06x}" for a, (r, v) in wrong.items()})

    # band forced before the search
    best = nearest_band(h.plant)
    await h.write(FORCE, 1 | (best << 4))
    await h.cycles(1)
    h.check("forced band drives the output at once", h.log[-1]["band"] == best, h.log[-1]["band"])
    read = await h.read(FORCE)
    h.check("force register reads back", read == 1 | (best << 4), f"{read:#06x}")

    # read-only and command registers ignore writes
    await h.write(STATUS, 0xFFFF)
    await h.write(BAND, 0xFFFF)
    status = await h.read(STATUS)
    h.check("status ignores writes", status & 0xFF == 0, f"{status:#06x}")

    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 3000)
    h.check("no band count with the band forced", h.first(lambda r: r["search_count"] == 1) is None)
    lock = lock_record(h)
    h.check("lock with the forced band", lock is not None)
    read = await h.read(BAND)
    h.check("band register shows the forced band", read & 0xFF == best | (best << 4), f"{read:#06x}")
    await check_status(h, True, False, False, 7)
    await h.cycles(300)
    count = await h.read(COUNT)
    h.check("count register shows a 256-cycle count", abs((count & 0x3FF) - 256) <= 1, count & 0x3FF)

    # another code after lock, then force released
    other = best + 1 if best < 15 else best - 1
    await h.write(FORCE, 1 | (other << 4))
    await h.cycles(1)
    h.check("forced band changes in lock", h.log[-1]["band"] == other, h.log[-1]["band"])
    waited = await h.wait_for(lambda r: r["lock"] == 0, 300)
    h.check("lock lost after the band change", waited is not None)
    waited = await h.wait_for(lambda r: r["lock"] == 1, 2500)
    h.check("relock in the forced band", waited is not None)
    await h.write(FORCE, 0)
    await h.cycles(1)
    h.check("release of the force returns the searched band", h.log[-1]["band"] == best,
            h.log[-1]["band"])
    status = await h.read(STATUS)
    h.check("loss of lock recorded", bool(status & LOSS_BIT), f"{status:#06x}")
    del dut


async def run_monitor(h, spacings, offset, skew, limit=2500):
    h.comparator = Comparator(spacings, offset, skew)
    h.pending_mon = None
    begin = h.cycle
    idle = all(r["mon"] == (0, 0, 0, 0) and r["mon_en"] == 0 for r in h.log[-20:])
    h.check("monitor idle and disabled until started", idle)
    await h.write(COMMAND, 0x1)
    await h.cycles(2)
    status = await h.read(STATUS)
    h.check("monitor busy after the start command", bool(status & MON_BUSY_BIT), f"{status:#06x}")
    for _ in range(limit // 50):
        await h.cycles(48)
        status = await h.read(STATUS)
        if status & MON_DONE_BIT:
            break
    h.check("monitor reading completes", bool(status & MON_DONE_BIT) and not status & MON_BUSY_BIT,
            f"{status:#06x} after {h.cycle - begin} cycles")
    h.check("monitor reading valid", not status & MON_FAIL_BIT)
    h.figures.setdefault("monitor_cycles", []).append(h.cycle - begin)

    deviations = []
    for k in range(8):
        raw = await h.read(MON_DEV + k)
        deviations.append((raw - 65536 if raw & 0x8000 else raw) / 256)
    expected = h.comparator.expected()
    worst = max(abs(d - e) for d, e in zip(deviations, expected))
    h.figures.setdefault("monitor_worst_deg", []).append(worst)
    h.check("deviations within 0.5 degree of the spacings", worst <= 0.5,
            f"read {[round(d, 2) for d in deviations]}, set {[round(e, 2) for e in expected]}")
    h.check("deviations sum to zero", abs(sum(deviations)) <= 8 / 256, f"{sum(deviations):.4f}")

    # mux and DAC sequence
    records = [r for r in h.log if r["cycle"] > begin]
    seen, waits, previous, change = set(), [], None, None
    for record in records:
        select, far, swap, dac = record["mon"]
        mux = (select, far, swap)
        if mux != previous:
            change, previous = record["cycle"], mux
        if dac and change is not None:
            waits.append(record["cycle"] - change)
            seen.add(mux)
            change = None
    h.check("every pair read near and far, both ways", len(seen) == 32, f"{len(seen)} settings")
    reading = [r for r in records if r["mon_en"] == 1]
    h.check("monitor enabled through every trial code",
            all(r["mon_en"] == 1 for r in records if r["mon"][3]), f"{len(reading)} enabled cycles")
    h.check("monitor disabled after the reading", records[-1]["mon_en"] == 0)
    h.check("at least 24 cycles after every mux or swap change", bool(waits) and min(waits) >= 24,
            f"least {min(waits) if waits else None}")
    h.comparator = None


async def case_monitor(h, case):
    await h.reset()
    if case.get("lock_first") == "forced":
        # the nearest band forced, so lock comes without a search
        await h.write(FORCE, 1 | (nearest_band(h.plant) << 4))
    if case.get("lock_first"):
        await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 3000)
        h.check("lock declared before the reading", lock_record(h) is not None)
    else:
        await h.cycles(5)
    for reading in case["readings"]:
        await run_monitor(h, reading["spacings"], reading["offset_codes"], reading["skew_degrees"])
    if case.get("lock_first"):
        lock = lock_record(h)
        after = [r for r in h.log if lock is not None and r["cycle"] > lock["cycle"]]
        h.check("lock held through the readings", bool(after) and all(r["lock"] == 1 for r in after))


# ---- order guard ----
async def reverse_ring(h, point):
    """Wait for the point of the sequence, reverse the ring, and return the cycle."""
    if point["at"] == "search":
        step = int(point.get("step", 2))
        reached = await h.wait_for(lambda r: r["step"] == step and r["state"] == 5, 4000)
        h.check(f"search reached step {step} before the reversal", reached is not None)
        await h.cycles(int(point.get("after", 30)))
    else:
        reached = await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 4000)
        h.check("lock declared before the reversal", reached is not None and h.log[-1]["lock"] == 1)
        await h.cycles(int(point.get("after", 100)))
    h.plant.reverse()
    return h.cycle


def check_opened(h, cycle, label):
    """The loop opens and the ring stops within a few cycles of a reversal."""
    after = [r for r in h.log if r["cycle"] > cycle]
    opened = next((r for r in after if r["hold"] == 1 and r["cp_en"] == 0), None)
    stopped = next((r for r in after if r["osc_en"] == 0 or r["state"] == 9), None)
    delay = None if opened is None else opened["cycle"] - cycle
    h.check(f"loop open within 10 cycles of the reversal {label}", delay is not None and delay <= 10, delay)
    h.check(f"ring stopped or rev_fail within 10 cycles of the reversal {label}",
            stopped is not None and stopped["cycle"] - cycle <= 10,
            None if stopped is None else stopped["cycle"] - cycle)
    h.figures.setdefault("open_cycles", []).append(delay)


async def case_reversal(h, case):
    await h.reset()
    expect = case.get("expect", "lock")
    for index, point in enumerate(case["reversals"]):
        cycle = await reverse_ring(h, point)
        await h.cycles(12)
        check_opened(h, cycle, f"{index + 1} ({point['at']})")
        if point["at"] == "lock":
            status = await h.read(STATUS)
            h.figures["loss_of_lock_flag"] = int(bool(status & LOSS_BIT))

    if expect == "lock":
        # the last restart must search again and lock in the nearest band
        begin = h.cycle
        waited = await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 4000)
        h.check("lock after the restart", waited is not None and h.log[-1]["lock"] == 1)
        searched = [r for r in h.log if r["cycle"] > begin and r["search_count"] == 1]
        h.check("band searched again after the restart", len(searched) >= 4, f"{len(searched)} counts")
        closing = h.first(lambda r: r["state"] == 7, [r for r in h.log if r["cycle"] > begin])
        if closing is not None:
            check_nearest_band(h, closing["band"])
        await h.cycles(200)
        after = [r for r in h.log if r["cycle"] > h.log[-200]["cycle"]]
        h.check("lock held after the restart", all(r["lock"] == 1 for r in after))
        status = await check_status(h, True, False, False, 7)
        h.check("rev reads 0 in STATUS", not status & REV_BIT, f"{status:#06x}")
    else:
        waited = await h.wait_for(lambda r: r["state"] == 9, 200)
        h.check("rev_fail reached", waited is not None)
        await h.cycles(50)
        final = [r for r in h.log if r["cycle"] > h.log[-50]["cycle"]]
        h.check("loop stays open in rev_fail", all(r["hold"] == 1 and r["cp_en"] == 0 for r in final))
        status = await check_status(h, False, False, True, 9)
        h.check("rev reads 1 in STATUS", bool(status & REV_BIT), f"{status:#06x}")

    drops = osc_drops(h)
    restarts = int(case["restarts"])
    h.check(f"{restarts} restarts of at least 20 ns", len(drops) == restarts and all(d >= 2 for d in drops),
            f"osc_en low runs {drops}")
    status = await h.read(STATUS)
    h.check(f"restart count reads {restarts}", (status >> 8) & 3 == restarts, (status >> 8) & 3)


async def case_recalibration(h, case):
    await h.reset()
    await h.write(CONTROL, 1)
    read = await h.read(CONTROL)
    h.check("control register reads back", read == 1, f"{read:#06x}")
    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 3000)
    h.check("lock declared", h.log[-1]["lock"] == 1)
    await h.cycles(50)

    # inwin held low for eight cycles loses lock, which starts the search again
    begin = h.cycle
    h.inwin_stuck = False
    await h.cycles(8)
    h.inwin_stuck = None
    opened = h.first(lambda r: r["hold"] == 1, [r for r in h.log if r["cycle"] > begin])
    h.check("loop opened after the loss of lock", opened is not None and opened["cycle"] - begin <= 8,
            None if opened is None else opened["cycle"] - begin)
    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 3000)
    h.check("lock after the new search", h.log[-1]["lock"] == 1)
    searched = [r for r in h.log if r["cycle"] > begin and r["search_count"] == 1]
    h.check("band searched again", len(searched) >= 4, f"{len(searched)} counts")
    # the drift count running at the loss must end before the search counts
    h.check("the new search's first count starts on an idle counter",
            bool(searched) and searched[0]["count_busy"] == 0,
            None if not searched else f"{searched[0]['cycle'] - begin} cycles after the loss")
    h.check("ring kept running", not osc_drops(h), osc_drops(h))
    closing = h.first(lambda r: r["state"] == 7, [r for r in h.log if r["cycle"] > begin])
    if closing is not None:
        check_nearest_band(h, closing["band"])
    status = await h.read(STATUS)
    h.check("loss of lock recorded", bool(status & LOSS_BIT) and bool(status & LOCK_BIT), f"{status:#06x}")


# ---- monitor gating ----
async def wait_monitor_end(h, limit=2500):
    status = 0
    for _ in range(limit // 10):
        await h.cycles(8)
        status = await h.read(STATUS)
        if status & MON_DONE_BIT and not status & MON_BUSY_BIT:
            break
    return status


async def refused_reading(h, label):
    begin = h.cycle
    await h.write(COMMAND, 0x1)
    await h.cycles(3)
    status = await h.read(STATUS)
    h.check(f"reading refused {label}", bool(status & MON_FAIL_BIT) and bool(status & MON_DONE_BIT)
            and not status & MON_BUSY_BIT, f"{status:#06x}")
    h.check(f"monitor stays disabled {label}",
            all(r["mon_en"] == 0 for r in h.log if r["cycle"] >= begin))


async def case_monitor_unlocked(h, case):
    await h.reset()
    reached = await h.wait_for(lambda r: r["state"] == 5 and r["step"] == 2, 3000)
    h.check("search running", reached is not None)
    await refused_reading(h, "during the search")
    reached = await h.wait_for(lambda r: r["state"] == 7 or r["state"] in (8, 9), 3000)
    h.check("loop closed", reached is not None and h.log[-1]["state"] == 7)
    await h.cycles(4)
    h.check("lock not yet declared", h.log[-1]["lock"] == 0)
    await refused_reading(h, "after closing, before lock")
    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 500)
    h.check("lock declared", h.log[-1]["lock"] == 1)
    await finish_monitor_in_lock(h, case)


async def finish_monitor_in_lock(h, case):
    """A reading in lock after a refused or dropped one completes and is valid."""
    reading = case["readings"][0]
    await run_monitor(h, reading["spacings"], reading["offset_codes"], reading["skew_degrees"])


async def dropped_reading(h, reading, disturb, label):
    h.comparator = Comparator(reading["spacings"], reading["offset_codes"], reading["skew_degrees"])
    h.pending_mon = None
    await h.write(COMMAND, 0x1)
    await h.cycles(int(reading.get("into_cycles", 300)))
    status = await h.read(STATUS)
    h.check(f"reading busy before {label}", bool(status & MON_BUSY_BIT), f"{status:#06x}")
    begin = h.cycle
    disturb()
    status = await wait_monitor_end(h, 200)
    h.check(f"reading ends with monitor_fail after {label}",
            bool(status & MON_FAIL_BIT) and bool(status & MON_DONE_BIT) and not status & MON_BUSY_BIT,
            f"{status:#06x}")
    off = next((r for r in h.log if r["cycle"] > begin and r["mon_en"] == 0), None)
    delay = None if off is None else off["cycle"] - begin
    h.check(f"monitor disabled within 12 cycles of {label}", delay is not None and delay <= 12, delay)
    h.comparator = None
    return begin


async def case_monitor_dropped(h, case):
    await h.reset()
    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 3000)
    h.check("lock declared", h.log[-1]["lock"] == 1)
    reading = case["readings"][0]

    # reversal: the ring restarts and locks again
    cycle = await dropped_reading(h, reading, h.plant.reverse, "a reversal")
    check_opened(h, cycle, "during the reading")
    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 4000)
    h.check("lock after the restart", h.log[-1]["lock"] == 1)

    # loss of lock: inwin held low until the reading has ended
    def out_of_window():
        h.inwin_stuck = False
    await dropped_reading(h, reading, out_of_window, "a loss of lock")
    h.inwin_stuck = None
    await h.wait_for(lambda r: r["lock"] == 1, 500)
    h.check("lock again after the loss", h.log[-1]["lock"] == 1)
    await finish_monitor_in_lock(h, case)


# ---- bias ----
async def case_bias_late(h, case):
    await h.reset()
    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), int(case.get("limit_cycles", 3000)))
    params = h.plant.params
    ready = params.t_bias + h.plant.bias_delay + params.t_start
    rise = h.first(lambda r: r["osc_en"] == 1)
    h.check("osc_en raised before the late bias is ready", rise is not None and h.seconds(rise["cycle"]) < ready,
            None if rise is None else f"{h.seconds(rise['cycle']) * 1e6:.2f} us, ready {ready * 1e6:.2f} us")
    first = h.first(lambda r: r["search_count"] == 1)
    margin = HOLD_SETTLE * REF_PERIOD_PS * 1e-12
    h.check("first band count a hold settling after the ring runs",
            first is not None and h.seconds(first["cycle"]) >= ready + margin,
            None if first is None else f"{h.seconds(first['cycle']) * 1e6:.2f} us")
    await finish_lock(h, hold_cycles=int(case.get("hold_cycles", 100)))
    h.check("no restart", not osc_drops(h), osc_drops(h))


# ---- closing ----
async def case_closing(h, case):
    await h.reset()
    if case.get("inwin_low_until_closed"):
        h.inwin_stuck = False
    reached = await h.wait_for(lambda r: r["state"] in (7, 8, 9), 3000)
    h.inwin_stuck = None
    closing = h.log[-1] if reached is not None else None
    if not h.check("loop closed", closing is not None and closing["state"] == 7):
        return
    align = h.first(lambda r: r["state"] == 10)
    wait = None if align is None else closing["cycle"] - align["cycle"]
    h.figures["align_cycles"] = wait
    status = await h.read(STATUS)
    h.figures["closed_late"] = int(bool(status & LATE_BIT))
    if isinstance(h.plant, ZeroReadingPlant):
        await check_zero_reading(h, closing)
    if case.get("inwin_low_until_closed"):
        h.check(f"closed after the {ALIGN_LIMIT}-cycle timeout", wait == ALIGN_LIMIT, wait)
        h.check("late closing flagged in STATUS", bool(status & LATE_BIT), f"{status:#06x}")
    else:
        # the closing edge follows inwin's rise by the synchroniser and one flop
        before = [r for r in h.log if closing["cycle"] - 3 <= r["cycle"] < closing["cycle"]]
        error = closing["phase_error"]
        h.figures["closing_error_ps"] = error * 1e12
        h.check("closed within three cycles of inwin", wait is not None
                and any(r.get("inwin") for r in before), wait)
        h.check("phase error at closing under 0.5 ns", abs(error) < 0.5e-9, f"{error * 1e12:.0f} ps")
        h.check("closing at alignment in STATUS", not status & LATE_BIT, f"{status:#06x}")

    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 1500)
    lock = await finish_lock(h, hold_cycles=int(case.get("hold_cycles", 100)))
    if lock is not None and not case.get("inwin_low_until_closed"):
        low, high = h.figures["closing_vctrl_min_v"], h.figures["closing_vctrl_max_v"]
        h.check("vctrl within the oscillator's checked range from closing to lock",
                vco.VCTRL_ENDS[0] <= low and high <= vco.VCTRL_ENDS[1], f"{low:.3f} to {high:.3f} V")


async def check_zero_reading(h, closing):
    """The kept band is the one whose count reads 0, and the walk's slip."""
    plant = h.plant
    frequencies = band_frequencies(plant)
    count = count_hz(plant.params)
    band_register = await h.read(BAND)
    reading = (band_register >> 8) - 256 if band_register >> 15 else band_register >> 8
    h.figures["final_count_error"] = reading
    h.figures["kept_error_counts"] = (frequencies[closing["band"]] - target(plant.params)) / count
    h.check("the zero-reading band kept, its final count reading 0",
            closing["band"] == plant.zero_band and reading == 0, f"band {closing['band']}, reads {reading}")
    walks = [r["band"] for r in h.since_release() if r["state"] in (6, 10) and r["cycle"] < closing["cycle"]]
    bands = [band for index, band in enumerate(walks) if index == 0 or walks[index - 1] != band]
    h.figures["walk_bands"] = bands
    if not h.check("divider placed at the start of the walk", plant.walk_band is not None and bool(bands)):
        return
    walk = bands[-1]
    slip = (frequencies[walk] - target(plant.params)) / count
    step = frequencies[plant.zero_band + 1] - frequencies[plant.zero_band]
    h.figures["walk_phase"] = plant.walk_phase
    h.figures["walk_error_counts"] = slip
    h.check("walk band at least half a band step from the target",
            abs(slip) * count >= step / 2, f"{slip:.2f} counts, step {step / count:.2f} counts")


# ---- band decision ----
async def case_landing(h, case):
    await h.reset()
    await h.wait_for(lambda r: r["lock"] == 1 or r["state"] in (8, 9), 3000)
    plant = h.plant
    slipped = sorted(plant.count_slips)
    frequencies = band_frequencies(plant)
    nearer = min(slipped, key=lambda band: abs(frequencies[band] - target(plant.params)))
    farther = max(slipped, key=lambda band: abs(frequencies[band] - target(plant.params)))
    closing = h.first(lambda r: r["state"] == 7)
    kept = None if closing is None else closing["band"]
    h.figures["kept_band"] = kept
    h.figures["kept_error_counts"] = None if kept is None else \
        (frequencies[kept] - target(plant.params)) / (target(plant.params) / 256)
    h.check("the slipped counts keep the farther band", kept == farther,
            f"kept {kept}, nearer {nearer}, farther {farther}")
    spread = abs(frequencies[farther] - frequencies[nearer])
    if kept is not None:
        error = abs(frequencies[kept] - target(plant.params))
        h.check("kept band within half a step and one count", error <= spread / 2 + target(plant.params) / 256,
                f"{error / 1e6:.2f} MHz, step {spread / 1e6:.2f} MHz")
    lock = await finish_lock(h, hold_cycles=int(case.get("hold_cycles", 200)))
    if lock is not None:
        # The window is the model's, from the tuning with the plant's band offset.
        vctrl = h.log[-1]["vctrl"]
        params = Params.from_json(plant.params.to_json())
        params.tuning = {band: [(v, f + plant.band_offset_hz) for v, f in points]
                         for band, points in plant.params.tuning.items()}
        params.vctrl_tuned = None
        low, high, _ = landing_window(params, kept)
        h.figures["lock_vctrl_v"] = vctrl
        h.figures["landing_window_v"] = [low, high]
        h.check("vctrl in lock inside the model's landing window", low <= vctrl <= high,
                f"{vctrl:.3f} V in {low:.3f} to {high:.3f} V")


KINDS = {
    "cold_start": case_cold_start,
    "div_dies": case_div_dies,
    "reset_mid_count": case_reset_mid_count,
    "dead_pump": case_dead_pump,
    "acquisition": case_acquisition,
    "ring_stops": case_ring_stops,
    "pump_failure": case_pump_failure,
    "drift": case_drift,
    "registers": case_registers,
    "monitor": case_monitor,
    "reversal": case_reversal,
    "recalibration": case_recalibration,
    "monitor_unlocked": case_monitor_unlocked,
    "monitor_dropped": case_monitor_dropped,
    "bias_late": case_bias_late,
    "closing": case_closing,
    "landing": case_landing,
}


# ============================================================================
# Test entry
# ============================================================================
TRACE_COLUMNS = ("cycle", "rst_n", "state", "step", "band", "hold", "cp_en", "osc_en", "lock",
                 "div_edges", "rev", "inwin", "vctrl", "phase_error", "bias_en", "vctrl_low", "vctrl_high",
                 "loss", "acq_fail")


def write_trace(h, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(TRACE_COLUMNS)]
    for record in h.log:
        row = []
        for column in TRACE_COLUMNS:
            value = record.get(column)
            row.append("" if value is None else str(int(value) if isinstance(value, bool) else value))
        lines.append(",".join(row))
    path.write_text("\n".join(lines) + "\n")


async def idle_inputs(dut):
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    dut.div_clk.value = 0
    dut.rev.value = 0
    dut.inwin.value = 0
    dut.mon_q.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    await Timer(1, unit="ns")


@cocotb.test()
async def cases(dut):
    case_files = [Path(p) for p in os.environ["LOGIC_CASES"].split(os.pathsep) if p]
    results_path = Path(os.environ["LOGIC_RESULTS"])
    results = []
    Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start(start_high=False)

    for path in case_files:
        h = Harness(dut, path.stem)
        entry = {"name": path.stem, "file": str(path), "checks": h.checks, "figures": h.figures,
                 "error": None}
        try:
            case = json.loads(path.read_text())
            entry["name"] = h.name = case["name"]
            await idle_inputs(dut)
            if case["kind"] not in KINDS:
                raise BenchError(f"unknown case kind {case['kind']!r}")
            if case.get("params"):
                params = load_params(case, path.parent)
                h.plant = make_plant(case, params)
            h.start()
            await KINDS[case["kind"]](h, case)
            check_outputs_known(h)
            entry["states"] = h.state_times()
        except Exception as error:  # a case that raises is counted, not dropped
            entry["error"] = "".join(traceback.format_exception_only(type(error), error)).strip()
            dut._log.error(f"[{entry['name']}] raised: {traceback.format_exc()}")
        finally:
            h.stop()
            write_trace(h, results_path.parent / "traces" / f"{entry['name']}.csv")
        results.append(entry)
        results_path.write_text(json.dumps(results, indent=1, default=str))
