"""The analog side as the controller sees it: clk_ref, clk_fb and the arbiter's held outputs, driven edge by
edge from suisen.plant against synth_ctrl's codes, with a register port."""

import heapq
import json
import os

import cocotb
from cocotb.triggers import RisingEdge, Timer

from suisen import model, plant

REFERENCE_PS = plant.REFERENCE_PS
FEEDBACK_HIGH_PS = 2400
OSCILLATOR_START_PS = 1000000
# longest wait for one event, to keep a stopped oscillator from hanging the run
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
    return model.fit(measured, figures["vdd"]), plant.arbiter_of(measured["arbiter"]), run


class Bench:
    """One synth_ctrl against one plant. Times are in ps of simulation; the plant works in seconds."""

    def __init__(self, dut, the_plant, sign_lag_ps=None):
        self.dut = dut
        self.plant = the_plant
        self.sign_lag_ps = sign_lag_ps
        self.events = []
        self.order = 0
        self.cycles = 0
        self.edges = 0
        self.slips = 0
        self.reference_ps = 0.0
        self.pending = None
        self.code = 0
        self.on_edge = []
        self.log = []

    # scheduling

    def at(self, time_ps, kind, payload=None):
        self.order += 1
        heapq.heappush(self.events, (int(round(time_ps)), self.order, kind, payload))

    async def drive(self):
        dut = self.dut
        for name in ("clk_ref", "clk_fb", "sign_i", "win_i"):
            getattr(dut, name).value = 0
        dut.win_i.value = 1
        self.at(REFERENCE_PS, "ref")
        now = 0
        while True:
            time_ps, _, kind, payload = heapq.heappop(self.events)
            if time_ps > now:
                await Timer(time_ps - now, unit="ps")
                now = time_ps
            if kind == "ref":
                dut.clk_ref.value = 1
                self.cycles += 1
                self.reference_ps = time_ps
                self.at(time_ps + REFERENCE_PS // 2, "ref_fall")
                self.at(time_ps + REFERENCE_PS + self.plant.reference_shift * 1e12 - self.shifted, "ref")
                self.shifted = self.plant.reference_shift * 1e12
                # the oscillator starts with the bias, and its first divider edge comes after 1 us
                if not self.plant.running and int(dut.bias_en_o.value):
                    self.plant.start(time_ps * 1e-12 + OSCILLATOR_START_PS * 1e-12)
                    self.at(time_ps + OSCILLATOR_START_PS, "fb", None)
            elif kind == "ref_fall":
                dut.clk_ref.value = 0
            elif kind == "fb":
                dut.clk_fb.value = 1
                self.edges += 1
                self.at(time_ps + FEEDBACK_HIGH_PS, "fb_fall")
                self.at(time_ps + 1, "sample", payload)
            elif kind == "fb_fall":
                dut.clk_fb.value = 0
            elif kind == "sign":
                dut.sign_i.value, dut.win_i.value = payload
            elif kind == "sample":
                self.sample(time_ps, payload)

    shifted = 0.0

    def outputs(self):
        dut = self.dut
        ratio = 8 + 4 * int(dut.p2_o.value) + 2 * int(dut.p1_o.value) + int(dut.p0_o.value)
        return dict(ratio=ratio, code=int(dut.dtc_code_o.value), hold=int(dut.hold_o.value),
                    pfd_en=int(dut.pfd_en_o.value), bias_en=int(dut.bias_en_o.value),
                    tap_lo=int(dut.tap_lo_o.value), tap_hi=int(dut.tap_hi_o.value), band=int(dut.band_o.value),
                    trim=int(dut.cp_trim_o.value), pfd_trim=int(dut.pfd_trim_o.value))

    def sample(self, time_ps, pair):
        """After feedback edge k: the comparison it made (pair: its reference edge and error) moves the plant
        over the cycle, and the codes now out give edge k + 1."""
        the_plant = self.plant
        now = time_ps * 1e-12
        out = self.outputs()
        if not out["bias_en"]:
            the_plant.running = False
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
            reference += the_plant.reference_shift - getattr(self, "pair_shift", 0.0)
            self.pair_shift = the_plant.reference_shift
            error = the_plant.error(reference, out["code"])
            # a phase error past half a period pairs the edge with the neighbouring reference edge
            slips = 0
            while error < -REFERENCE_PS * 0.5e-12 and slips < SLIP_LIMIT:
                the_plant.psi -= REFERENCE_PS * 1e-12 * the_plant.frequency(the_plant.v2, reference)
                error = the_plant.error(reference, out["code"])
                slips += 1
            while error > REFERENCE_PS * 0.5e-12 and slips < SLIP_LIMIT:
                the_plant.psi += REFERENCE_PS * 1e-12 * the_plant.frequency(the_plant.v2, reference)
                error = the_plant.error(reference, out["code"])
                slips += 1
            self.slips += slips
            self.schedule_closed(reference, error, out)
        elif out["pfd_en"] and not out["hold"]:
            reference = self.reference_ps * 1e-12
            feedback, reference = the_plant.close(reference, out["ratio"], out["code"])
            self.pair_shift = the_plant.reference_shift
            self.schedule_closed(reference, feedback - reference, out)
        else:
            self.schedule_held(out)

    def schedule_held(self, out):
        the_plant = self.plant
        feedback = the_plant.held_edge(out["ratio"], out["code"], the_plant.tap_volts(out["tap_lo"], out["tap_hi"]))
        self.at(feedback * 1e12, "fb", None)
        self.at(feedback * 1e12 + 100, "sign", (0, 1))

    def schedule_closed(self, reference, error, out):
        the_plant = self.plant
        feedback = reference + error
        late, wide = the_plant.decide(error, out["pfd_trim"])
        if self.sign_lag_ps is None:
            decided = max(reference, feedback) * 1e12 + plant.ARBITER_PS
        else:
            decided = feedback * 1e12 + self.sign_lag_ps
        self.at(feedback * 1e12, "fb", (reference, error))
        self.at(decided, "sign", (int(late), int(wide)))

    # register port

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        dut.psel_i.value, dut.penable_i.value, dut.pwrite_i.value = 1, 0, 1
        dut.paddr_i.value, dut.pwdata_i.value = address, data & 0xFFFFFFFF
        await RisingEdge(dut.clk_ref)
        dut.penable_i.value = 1
        while True:
            await RisingEdge(dut.clk_ref)
            if int(dut.pready_o.value):
                break
        dut.psel_i.value, dut.penable_i.value, dut.pwrite_i.value = 0, 0, 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk_ref)
        dut.psel_i.value, dut.penable_i.value, dut.pwrite_i.value = 1, 0, 0
        dut.paddr_i.value = address
        await RisingEdge(dut.clk_ref)
        dut.penable_i.value = 1
        while True:
            await RisingEdge(dut.clk_ref)
            if int(dut.pready_o.value):
                value = int(dut.prdata_o.value)
                break
        dut.psel_i.value, dut.penable_i.value = 0, 0
        return value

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
        for _ in range(count):
            await RisingEdge(self.dut.clk_ref)

    async def until(self, condition, limit):
        """Reference cycles until condition() holds, or None after limit cycles."""
        for cycle in range(limit):
            if condition():
                return cycle
            await RisingEdge(self.dut.clk_ref)
        return None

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
