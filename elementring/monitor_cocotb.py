# ============================================================================
# monitor_cocotb.py : pll_ctrl reading the monitor from transistor decisions
# ============================================================================
import json
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Force
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.types import Logic

from bench import (COMMAND, FLAG_DELAY_PS, MON_BUSY_BIT, MON_DEV, MON_DONE_BIT, MON_FAIL_BIT,
                   REF_PERIOD_PS, STATUS, BenchError, Harness, idle_inputs)
from elementring import monitor

READ_LIMIT  = 2500
POLL_CYCLES = 48


# ============================================================================
# Comparator clocked by the reference
# ============================================================================
class ComparatorLoop:
    """mon_q driven 1 ns after each reference edge with the decision on the
    mux and DAC state that the previous edge showed.

    While mon_en was low mon_q is driven unknown, so a decision that the
    logic took from such a cycle would show up as an unknown register.
    """

    def __init__(self, dut, brackets):
        self.dut = dut
        self.brackets = brackets
        self.previous = None
        self.cycles = 0
        self.trace = []
        self.simulated = set()
        self.inferred = set()
        self.failure = None
        self.task = None

    def start(self):
        self.task = cocotb.start_soon(self._run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def check(self):
        if self.failure is not None:
            raise BenchError(f"comparator loop stopped: {self.failure!r}")

    def _read(self, handle, name):
        text = str(handle.value)
        if text.strip("01"):
            raise BenchError(f"{name} is {text} at cycle {self.cycles}")
        return int(text, 2)

    def sample(self):
        dut = self.dut
        return {"sel": self._read(dut.mon_sel, "mon_sel"),
                "far": self._read(dut.mon_far, "mon_far"),
                "swap": self._read(dut.mon_swap, "mon_swap"),
                "dac": self._read(dut.mon_dac, "mon_dac"),
                "en": self._read(dut.mon_en, "mon_en"),
                "near_total": self._read(dut.u_sar.near_total, "near_total"),
                "far_total": self._read(dut.u_sar.far_total, "far_total")}

    def answer(self, state):
        key = (state["sel"], state["far"], state["swap"])
        if key not in self.brackets:
            raise BenchError(f"no transistor decisions for setting {key}")
        answer, simulated = self.brackets[key].answer(state["dac"])
        (self.simulated if simulated else self.inferred).add(key + (state["dac"],))
        return answer

    async def _run(self):
        try:
            while True:
                await RisingEdge(self.dut.ref_clk)
                await ReadOnly()
                self.cycles += 1
                state = self.sample()
                before = self.previous
                answer = self.answer(before) if before is not None and before["en"] else None
                state["answer"] = answer
                self.trace.append(state)
                self.previous = state
                cocotb.start_soon(self._drive(answer))
        except Exception as error:  # handed to the reading at its next wait
            self.failure = error

    async def _drive(self, answer):
        await Timer(FLAG_DELAY_PS, unit="ps")
        self.dut.mon_q.value = Logic("X") if answer is None else answer


# ============================================================================
# Reading
# ============================================================================
def reads_from_trace(trace):
    """Each read's setting, its trial codes with the answers given, and the
    code that the logic added to its near or far total."""
    reads = []
    current = None
    for previous, record in zip(trace, trace[1:]):
        key = [previous["sel"], previous["far"], previous["swap"]]
        if previous["en"] and previous["dac"]:
            if current is None or current["key"] != key:
                current = {"key": key, "trials": [], "code": None}
                reads.append(current)
            if not current["trials"] or current["trials"][-1][0] != previous["dac"]:
                current["trials"].append([previous["dac"], record["answer"]])
        for name in ("near_total", "far_total"):
            step = record[name] - previous[name]
            if step > 0 and current is not None and current["code"] is None:
                current["code"] = step
    # a read that ends at code 0 adds nothing to its total
    for read in reads:
        if read["code"] is None and len(read["trials"]) == 8:
            read["code"] = 0
    return reads


async def take_reading(h, loop):
    await h.write(COMMAND, 0x1)
    await h.cycles(2)
    loop.check()
    status = await h.read(STATUS)
    if not status & MON_BUSY_BIT:
        raise BenchError(f"monitor not busy after the start command (STATUS {status:#06x})")
    for _ in range(READ_LIMIT // (POLL_CYCLES + 2)):
        await h.cycles(POLL_CYCLES)
        loop.check()
        status = await h.read(STATUS)
        if status & MON_DONE_BIT:
            break
    if not status & MON_DONE_BIT or status & MON_BUSY_BIT:
        raise BenchError(f"reading not complete after {loop.cycles} cycles (STATUS {status:#06x})")
    if status & MON_FAIL_BIT:
        raise BenchError(f"reading reported failed (STATUS {status:#06x})")
    raw = []
    for k in range(8):
        raw.append(await h.read(MON_DEV + k))
    loop.check()
    return raw


def load_brackets(job):
    brackets = {}
    for name, probes in job["brackets"].items():
        bracket = monitor.Bracket()
        for code, answer in probes.items():
            bracket.add(int(code), answer)
        brackets[tuple(int(part) for part in name.split("."))] = bracket
    return brackets


@cocotb.test()
async def reading(dut):
    job = json.loads(Path(os.environ["MONITOR_JOB"]).read_text())
    results = {"error": None}
    loop = None
    try:
        Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start(start_high=False)
        await idle_inputs(dut)
        dut.mon_q.value = Logic("X")
        h = Harness(dut, "monitor")
        loop = ComparatorLoop(dut, load_brackets(job))
        loop.start()
        await h.reset()
        # No loop runs here, and a reading starts only in lock, so lock is forced.
        dut.u_lock.lock.value = Force(1)
        await h.cycles(5)
        loop.check()
        raw = await take_reading(h, loop)

        reads = reads_from_trace(loop.trace)
        if len(reads) != 32 or any(read["code"] is None for read in reads):
            raise BenchError(f"{len(reads)} reads in the trace, 32 with a code needed")
        results.update({"deviations_raw": raw, "reads": reads, "cycles": loop.cycles,
                        "simulated": len(loop.simulated), "inferred": len(loop.inferred)})
    except Exception as error:  # written to the results, so that the bench fails with a reason
        results["error"] = "".join(traceback.format_exception_only(type(error), error)).strip()
        dut._log.error(traceback.format_exc())
    finally:
        if loop is not None:
            loop.stop()
        Path(job["results"]).write_text(json.dumps(results, indent=1))
    if results["error"]:
        raise BenchError(results["error"])
