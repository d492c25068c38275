"""The analog side as the controller sees it: clk_ref, clk_fb and the arbiter's held outputs, driven edge by
edge from suisen.plant against synth_ctrl's codes, with a register port."""

import json
import os

from cocotb.handle import Immediate
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from suisen import model, model_bench, plant

REFERENCE_PS = plant.REFERENCE_PS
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


class BenchError(RuntimeError):
    pass


# synth_ctrl_bench's plan_i and controls_o
TIME_BITS = 64
SIGN_BIT, WINDOW_BIT, FEEDBACK_VALID_BIT, DECISION_VALID_BIT, TOGGLE_BIT = 128, 129, 130, 131, 132


def pack_plan(toggle, feedback_ps=None, decision_ps=None, levels=(0, 0)):
    """The wrapper's plan word: the next feedback edge and the arbiter's next held outputs (sign, window),
    each at an absolute time in ps, or left out when None."""
    value = toggle << TOGGLE_BIT
    edges = ((feedback_ps, FEEDBACK_VALID_BIT, 0), (decision_ps, DECISION_VALID_BIT, TIME_BITS))
    for time_ps, valid_bit, shift in edges:
        if time_ps is None:
            continue
        if not 0 <= time_ps < 1 << TIME_BITS:
            raise BenchError(f"an edge at {time_ps} ps can't be planned")
        value |= time_ps << shift | 1 << valid_bit
    sign, window = levels
    return value | int(sign) << SIGN_BIT | int(window) << WINDOW_BIT


def unpack_controls(word):
    """The controller's codes from the wrapper's controls_o, as the plant takes them. Its top three bits are
    p2, p1 and p0, so the divider's ratio is 8 plus their value."""
    if word >> 36:
        raise BenchError("controls_o is wider than its fields")
    return dict(ratio=8 + (word >> 33), code=word >> 21 & 0xFFF, hold=word >> 20 & 1, pfd_en=word >> 19 & 1,
                bias_en=word >> 18 & 1, tap_lo=word >> 17 & 1, tap_hi=word >> 16 & 1, band=word >> 12 & 0xF,
                trim=word >> 7 & 0x1F, pfd_trim=word & 0x7F)


class Bench:
    """One synth_ctrl against one plant. Times are in ps of simulation; the plant works in seconds.

    synth_ctrl_bench makes the clk_fb pulses and the arbiter's held outputs from one plan written at each
    feedback edge, and wakes the bench 1 ps after each edge, so that Python is entered once per edge."""

    def __init__(self, dut, the_plant, sign_lag_ps=None):
        self.dut = dut
        self.ctrl = dut.u_ctrl
        self.plant = the_plant
        self.sign_lag_ps = sign_lag_ps
        self.toggle = 0
        self.now = 0
        self.pending = False
        self.pair = None
        self.origin = 0
        self.started = False
        self.code = 0
        self.on_edge = []
        self.edge_taken = None

    # scheduling

    # The plant counts time from the clock's start, so that two runs in one simulation see the same numbers.
    def seconds(self, time_ps):
        return (time_ps - self.origin) * 1e-12

    def picoseconds(self, seconds):
        return self.origin + seconds * 1e12

    def plan(self, feedback_ps=None, pair=None, decision_ps=None, levels=(0, 1)):
        """The next feedback edge, with the comparison that it makes, and the arbiter's outputs after it, in
        one write. An edge is never planned at or before the present."""
        now = self.now
        feedback = None if feedback_ps is None else int(round(feedback_ps))
        decision = None if decision_ps is None else int(round(decision_ps))
        if feedback is not None and feedback <= now:
            raise BenchError(f"feedback edge planned at {feedback} ps, at or before {now} ps")
        if decision is not None and decision < now:
            raise BenchError(f"arbiter decision planned at {decision} ps, before {now} ps")
        self.toggle ^= 1
        # An immediate write needs no ReadWrite callback, which would enter Python a second time each edge.
        self.planned.set(Immediate(pack_plan(self.toggle, feedback, decision, levels)))
        if feedback is not None:
            self.pending, self.pair = True, pair

    async def drive(self):
        """clk_ref from the wrapper's own clock, and clk_fb and the arbiter's outputs from the plant."""
        dut = self.dut
        self.planned, self.controls = dut.plan_i, dut.controls_o
        self.now = get_sim_time("ps")
        self.plan(decision_ps=self.now, levels=(0, 1))
        # the plant pairs feedback edges with the reference edges of this clock, which rise from origin on
        self.origin = get_sim_time("ps")
        dut.clk_ref_en_i.set(Immediate(1))
        sampled = dut.sample_o.rising_edge
        while True:
            # the oscillator starts with the bias, and its first divider edge comes after 1 us
            if not self.pending:
                # a start needs the bias to rise after the drive began, even in a second run of one simulation
                while str(dut.bias_en_o.value) == "1" and not self.started:
                    await dut.bias_en_o.value_change
                while str(dut.bias_en_o.value) != "1":
                    await dut.bias_en_o.value_change
                self.started = True
                self.now = get_sim_time("ps")
                self.plant.start(self.seconds(self.now + OSCILLATOR_START_PS))
                self.plan(self.now + OSCILLATOR_START_PS, None)
            await sampled
            self.pending = False
            self.now = get_sim_time("ps")
            self.sample(self.now, self.pair)

    def stop(self):
        # the wrapper still makes the edges of the last plan, so a second run resets the controller first
        self.dut.clk_ref_en_i.set(Immediate(0))

    def outputs(self):
        return unpack_controls(int(self.controls.value))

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
        self.plan(self.picoseconds(feedback), None, self.picoseconds(feedback) + 100, (0, 1))

    def schedule_closed(self, reference, error, out):
        the_plant = self.plant
        feedback = reference + error
        late, wide = the_plant.decide(error, out["pfd_trim"])
        if self.sign_lag_ps is None:
            decided = self.picoseconds(max(reference, feedback)) + plant.ARBITER_PS
        else:
            decided = self.picoseconds(feedback) + self.sign_lag_ps
        self.plan(self.picoseconds(feedback), (reference, error), decided, (int(late), int(wide)))

    # register port

    async def edge(self):
        """Wakes at the next rising edge of clk_ref, before that edge's flops update, or at once if the edge at
        the present time is still to come. A value change wakes the bench after the flops on Verilator and a
        Timer before them on both simulators, so the edges are waited for by time."""
        now = get_sim_time("ps")
        phase = (now - self.origin) % REFERENCE_PS
        if phase or self.edge_taken == now or str(self.dut.clk_ref_o.value) == "1":
            await Timer(REFERENCE_PS - phase, unit="ps")
        self.edge_taken = get_sim_time("ps")

    async def transfer(self, address, data=None):
        """One APB transfer, a write when data is given; returns what a read finds."""
        dut = self.dut
        await self.edge()
        dut.psel_i.value, dut.penable_i.value, dut.pwrite_i.value = 1, 0, int(data is not None)
        dut.paddr_i.value = address
        if data is not None:
            dut.pwdata_i.value = data & 0xFFFFFFFF
        await self.edge()
        dut.penable_i.value = 1
        while True:
            await self.edge()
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
            await self.edge()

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
            changes = [signal.value_change for signal in signals] or [RisingEdge(self.dut.clk_ref_o)]
            await First(*changes, Timer(end - now, unit="ps"))
        return int((get_sim_time("ps") - started) // REFERENCE_PS)

    async def lock_rises(self, limit):
        return await self.until(lambda: int(self.dut.lock_o.value), limit, self.dut.lock_o)

    async def lock_falls(self, limit):
        return await self.until(lambda: not int(self.dut.lock_o.value), limit, self.dut.lock_o)

    async def state_in(self, states, limit):
        return await self.until(lambda: self.state() in states, limit, self.ctrl.u_sequencer.state_q)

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
        lms = self.ctrl.u_lms
        return dict(gain_acc=int(lms.gain_acc_o.value), weight_acc=int(lms.weight_acc_o.value),
                    offset_acc=int(lms.offset_acc_o.value), gain=int(lms.gain_o.value),
                    tap_weight=int(lms.tap_weight_o.value), offset=int(lms.offset_o.value),
                    failed=int(lms.failed_o.value))

    def state(self):
        return int(self.ctrl.u_sequencer.state_q.value)


def result(name, checks, figures=None):
    """One case's checks, written where the runner finds them."""
    path = os.path.join(os.environ["LOGIC_RESULTS"], f"{name}.json")
    with open(path, "w") as handle:
        json.dump(dict(case=name, checks=checks, figures=figures or {}), handle, indent=1)
