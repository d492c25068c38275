"""The analog side as the controller sees it: clk_ref, clk_fb and the arbiter's held outputs, driven edge by
edge from suisen.plant against synth_ctrl's codes, with a register port."""

import heapq
import json
import os

from cocotb.clock import Clock
from cocotb.triggers import Edge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from suisen import model, model_bench, plant

REFERENCE_PS = plant.REFERENCE_PS
FEEDBACK_HIGH_PS = 2400
OSCILLATOR_START_PS = 1000000
# most reference periods by which one closed-loop edge is paired anew
SLIP_LIMIT = 64

# register offsets
CTRL, SELECT, STATUS, INTR_STATE, INTR_ENABLE = 0x00, 0x04, 0x08, 0x0C, 0x10
CAL_WORD, PRESET, BAND_WINDOW, GAIN_WINDOW, LOCK, CAL_EDGES = 0x14, 0x18, 0x1C, 0x20, 0x24, 0x28
SLOT, SLOT_STRIDE = 0x40, 0x20
WORD, CODES, GAIN, WEIGHT, OFFSET = 0x00, 0x04, 0x08, 0x0C, 0x10


def fit_path(corner):
    return os.path.join(os.environ["SUISEN_ROOT"], "tests", "cases", f"model_fit_{corner}.json")


def parts_of(corner):
    measured, figures, run = plant.load_fit(fit_path(corner))
    return model.fit(measured, figures["vdd"]), model_bench.arbiter_of(measured["arbiter"]), run


class Bench:
    """One synth_ctrl against one plant. Times are in ps of simulation; the plant works in seconds."""

    def __init__(self, dut, the_plant, sign_lag_ps=None):
        self.dut = dut
        self.plant = the_plant
        self.sign_lag_ps = sign_lag_ps
        self.events = []
        self.order = 0
        self.origin = 0
        self.started = False
        self.code = 0
        self.on_edge = []

    # scheduling

    # The plant counts time from the clock's start, so that two runs in one simulation see the same numbers.
    def seconds(self, time_ps):
        return (time_ps - self.origin) * 1e-12

    def picoseconds(self, seconds):
        return self.origin + seconds * 1e12

    def at(self, time_ps, kind, payload=None):
        self.order += 1
        heapq.heappush(self.events, (int(round(time_ps)), self.order, kind, payload))

    async def drive(self):
        """clk_ref from the simulator's own clock, and clk_fb and the arbiter's outputs from the plant."""
        dut = self.dut
        for name in ("clk_fb", "sign_i"):
            getattr(dut, name).value = 0
        dut.win_i.value = 1
        self.held = (0, 1)
        # the plant pairs feedback edges with the reference edges of this clock, which rise from origin on
        self.clock = Clock(dut.clk_ref, REFERENCE_PS, unit="ps")
        self.origin = get_sim_time("ps")
        self.clock.start(start_high=True)
        while True:
            # the oscillator starts with the bias, and its first divider edge comes after 1 us
            if not self.events:
                # a start needs the bias to rise after the drive began, even in a second run of one simulation
                while str(dut.bias_en_o.value) == "1" and not self.started:
                    await Edge(dut.bias_en_o)
                while str(dut.bias_en_o.value) != "1":
                    await Edge(dut.bias_en_o)
                self.started = True
                now = get_sim_time("ps")
                self.plant.start(self.seconds(now + OSCILLATOR_START_PS))
                self.at(now + OSCILLATOR_START_PS, "fb", None)
            time_ps, _, kind, payload = heapq.heappop(self.events)
            now = get_sim_time("ps")
            if time_ps > now:
                await Timer(time_ps - now, unit="ps")
            if kind == "fb":
                dut.clk_fb.value = 1
                self.at(time_ps + FEEDBACK_HIGH_PS, "fb_fall")
                self.at(time_ps + 1, "sample", payload)
            elif kind == "fb_fall":
                dut.clk_fb.value = 0
            elif kind == "sign":
                # unchanged levels are not written again
                if payload[0] != self.held[0]:
                    dut.sign_i.value = payload[0]
                if payload[1] != self.held[1]:
                    dut.win_i.value = payload[1]
                self.held = payload
            elif kind == "sample":
                self.sample(time_ps, payload)

    def stop(self):
        self.clock.stop()

    CONTROLS = ("hold_o", "pfd_en_o", "bias_en_o", "tap_lo_o", "tap_hi_o", "band_o", "cp_trim_o", "pfd_trim_o")

    def outputs(self):
        if not hasattr(self, "handles"):
            dut = self.dut
            self.handles = [getattr(dut, name) for name in ("p2_o", "p1_o", "p0_o", "dtc_code_o") + self.CONTROLS]
        p2, p1, p0, code, hold, pfd_en, bias_en, tap_lo, tap_hi, band, trim, pfd_trim = (
            int(handle.value) for handle in self.handles)
        return dict(ratio=8 + 4 * p2 + 2 * p1 + p0, code=code, hold=hold, pfd_en=pfd_en, bias_en=bias_en,
                    tap_lo=tap_lo, tap_hi=tap_hi, band=band, trim=trim, pfd_trim=pfd_trim)

    def sample(self, time_ps, pair):
        """After feedback edge k: the comparison it made (pair: its reference edge and error) moves the plant
        over the cycle, and the codes now out give edge k + 1."""
        the_plant = self.plant
        now = self.seconds(time_ps)
        out = self.outputs()
        if not out["bias_en"]:
            return
        the_plant.set_codes(out["band"], out["trim"], now)
        used_code, self.code = self.code, out["code"]
        for hook in self.on_edge:
            hook(self, out, pair)

        if the_plant.closed:
            reference, error = pair
            the_plant.cycle(reference, error, out["ratio"], bool(out["pfd_en"]))
            if out["hold"] or not out["pfd_en"]:
                the_plant.open(now, used_code)
                self.schedule_held(out)
                return
            reference += REFERENCE_PS * 1e-12
            error = the_plant.error(reference, out["code"])
            # a phase error past half a period pairs the edge with the neighbouring reference edge
            for _ in range(SLIP_LIMIT):
                if abs(error) <= REFERENCE_PS * 0.5e-12:
                    break
                step = REFERENCE_PS * 1e-12 * the_plant.frequency(the_plant.v2, reference)
                the_plant.psi += step if error > 0 else -step
                error = the_plant.error(reference, out["code"])
            self.schedule_closed(reference, error, out)
        elif out["pfd_en"] and not out["hold"]:
            last = self.seconds(self.origin + (time_ps - self.origin) // REFERENCE_PS * REFERENCE_PS)
            feedback, reference = the_plant.close(last, out["ratio"], out["code"])
            self.schedule_closed(reference, feedback - reference, out)
        else:
            self.schedule_held(out)

    def schedule_held(self, out):
        the_plant = self.plant
        feedback = the_plant.held_edge(out["ratio"], out["code"], the_plant.tap_volts(out["tap_lo"], out["tap_hi"]))
        self.at(self.picoseconds(feedback), "fb", None)
        self.at(self.picoseconds(feedback) + 100, "sign", (0, 1))

    def schedule_closed(self, reference, error, out):
        the_plant = self.plant
        feedback = reference + error
        late, wide = the_plant.decide(error, out["pfd_trim"])
        if self.sign_lag_ps is None:
            decided = self.picoseconds(max(reference, feedback)) + plant.ARBITER_PS
        else:
            decided = self.picoseconds(feedback) + self.sign_lag_ps
        self.at(self.picoseconds(feedback), "fb", (reference, error))
        self.at(decided, "sign", (int(late), int(wide)))

    # register port

    async def transfer(self, address, data=None):
        """One APB transfer, a write when data is given; returns what a read finds."""
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        dut.psel_i.value, dut.penable_i.value, dut.pwrite_i.value = 1, 0, int(data is not None)
        dut.paddr_i.value = address
        if data is not None:
            dut.pwdata_i.value = data & 0xFFFFFFFF
        await RisingEdge(dut.clk_ref)
        dut.penable_i.value = 1
        while True:
            await RisingEdge(dut.clk_ref)
            if int(dut.pready_o.value):
                break
        value = None if data is not None else int(dut.prdata_o.value)
        dut.psel_i.value, dut.penable_i.value, dut.pwrite_i.value = 0, 0, 0
        return value

    async def write(self, address, data):
        await self.transfer(address, data)

    async def read(self, address):
        return await self.transfer(address)

    async def reset(self):
        dut = self.dut
        for name in ("psel_i", "penable_i", "pwrite_i", "paddr_i", "pwdata_i"):
            getattr(dut, name).value = 0
        dut.rst_ni.value = 0
        await Timer(5 * REFERENCE_PS, unit="ps")
        dut.rst_ni.value = 1
        for _ in range(4):
            await RisingEdge(dut.clk_ref)

    async def cycles_of(self, count):
        await Timer(count * REFERENCE_PS, unit="ps")

    async def until(self, condition, limit, *signals):
        """Reference cycles until condition() holds, looked at whenever one of the signals changes (every
        clk_ref edge if none is given), or None after limit cycles."""
        started = get_sim_time("ps")
        end = started + limit * REFERENCE_PS
        while not condition():
            now = get_sim_time("ps")
            if now >= end:
                return None
            changes = [Edge(signal) for signal in signals] or [RisingEdge(self.dut.clk_ref)]
            await First(*changes, Timer(end - now, unit="ps"))
        return int((get_sim_time("ps") - started) // REFERENCE_PS)

    async def lock_rises(self, limit):
        return await self.until(lambda: int(self.dut.lock_o.value), limit, self.dut.lock_o)

    async def lock_falls(self, limit):
        return await self.until(lambda: not int(self.dut.lock_o.value), limit, self.dut.lock_o)

    async def state_in(self, states, limit):
        return await self.until(lambda: self.state() in states, limit, self.dut.u_sequencer.state_q)

    def cycles(self):
        """Reference cycles since the clock started."""
        return int((get_sim_time("ps") - self.origin) // REFERENCE_PS)

    # slots and status

    async def set_slot(self, slot, word, valid=True):
        await self.write(SLOT + slot * SLOT_STRIDE + WORD, plant.pack_word(word) | (int(valid) << 31))

    async def slot_codes(self, slot):
        codes = await self.read(SLOT + slot * SLOT_STRIDE + CODES)
        return codes & 0xF, (codes >> 8) & 0x1F

    def lms(self):
        lms = self.dut.u_lms
        return dict(gain_acc=int(lms.gain_acc_o.value), weight_acc=int(lms.weight_acc_o.value),
                    offset_acc=int(lms.offset_acc_o.value), gain=int(lms.gain_o.value),
                    tap_weight=int(lms.tap_weight_o.value), offset=int(lms.offset_o.value),
                    failed=int(lms.failed_o.value))

    def state(self):
        return int(self.dut.u_sequencer.state_q.value)


def result(name, checks, figures=None):
    """One case's checks, written where the runner finds them."""
    path = os.path.join(os.environ["LOGIC_RESULTS"], f"{name}.json")
    with open(path, "w") as handle:
        json.dump(dict(case=name, checks=checks, figures=figures or {}), handle, indent=1)
