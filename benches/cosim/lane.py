# Closed loop of the logic around the link model

import inspect

import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

from . import registers as reg

TRACE_WORDS = 64

OUTPUTS = ("det_swap", "det_az", "det_clk", "ctle_code", "ctle_therm", "swing_code", "pi_code", "pi_therm_data",
           "pi_therm_edge", "pi_sign_i_data", "pi_sign_q_data", "pi_sign_i_edge", "pi_sign_q_edge",
           "clk_word", "data_word", "edge_word", "ready", "beyond_reach", "reg_rdata")

# Split a cycle's eight bits, oldest first and packed little-endian, into the two demux streams
EVEN_STREAM = [sum(((byte >> (2 * j)) & 1) << j for j in range(4)) for byte in range(256)]
ODD_STREAM = [sum(((byte >> (2 * j + 1)) & 1) << j for j in range(4)) for byte in range(256)]


def cycle_stream(data_bits, edge_bits):
    """The 16 demux outputs of one cycle as the wrapper takes them: d0, d180, e90, e270 from bit 0 up."""
    data = int(np.packbits(data_bits, bitorder="little")[0])
    edge = int(np.packbits(edge_bits, bitorder="little")[0])
    return EVEN_STREAM[data] | ODD_STREAM[data] << 4 | EVEN_STREAM[edge] << 8 | ODD_STREAM[edge] << 12


class Lane:
    """Feeds the RTL from the model, one word of two 1.5 GHz cycles at a time."""

    def __init__(self, dut, model, edge_late=False):
        self.dut = dut
        self.logic = dut.lane
        self.model = model
        self.edge_late = edge_late
        self.separate_edge = "edge_code" in inspect.signature(model.cycle).parameters
        self.words = 0
        self.swap_first = 0
        self.swing_sum = 0
        self.swing_words = 0
        self.last_det_clk = 0
        self.held_edge = np.zeros(8, dtype=np.uint8)
        self.trace = []
        self.ready_seen = False
        self.beyond_seen = False
        self.codes = (0, 0, 0)
        self.status_bits = (0, 0)
        self.ctle_lines = 0
        self.reset_ctle = ("", "")
        self.line_history = None

    def value(self, name):
        return int(getattr(self.logic, name).value)

    async def reset(self, words=8):
        dut = self.dut
        dut.rst.value = 1
        for name in ("stream", "det_hp", "det_lp", "reg_addr", "reg_write", "reg_wdata"):
            getattr(dut, name).value = 0
        for _ in range(4):
            await FallingEdge(dut.clk_half)

        # Keep the CTLE code and lines that reset leaves, as text so that an unknown bit shows
        self.reset_ctle = (str(self.logic.ctle_code.value), str(self.logic.ctle_therm.value))
        dut.rst.value = 0
        await self.run_words(words)

    def sample(self, ctle, swing, data_code, edge_code):
        if self.separate_edge:
            data_bits, edge_bits = self.model.cycle(ctle, swing, data_code, edge_code=edge_code)
        else:
            data_bits, edge_bits = self.model.cycle(ctle, swing, data_code)
        if self.edge_late:
            edge_bits, self.held_edge = self.held_edge, edge_bits
        return cycle_stream(data_bits, edge_bits)

    async def step(self):
        """One word: read the codes just registered, then give the RTL the model's next two cycles."""
        dut = self.dut
        await RisingEdge(dut.word_strobe)
        observed = int(dut.observe.value)
        ctle = observed & 0x1F
        swing = (observed >> 5) & 0x7
        data_code = (observed >> 8) & 0x7F
        beyond = (observed >> 15) & 1
        ready = (observed >> 16) & 1
        det_swap = (observed >> 17) & 1
        det_az = (observed >> 18) & 1
        det_clk = (observed >> 19) & 1
        edge_code = (observed >> 20) & 0x7F
        self.ctle_lines = observed >> 27
        self.codes = (ctle, swing, data_code)
        self.status_bits = (ready, beyond)
        if self.line_history is not None:
            self.line_history.append((ctle, self.ctle_lines))

        first = self.sample(ctle, swing, data_code, edge_code)
        second = self.sample(ctle, swing, data_code, edge_code)
        dut.stream.value = first | second << 16

        # Answer a detector latch with the decision for the codes it saw. The rectifiers average the
        # dithered swing code, so the model is given its mean since the last decision, unrounded.
        if det_az:
            self.swap_first = det_swap
        self.swing_sum += swing
        self.swing_words += 1
        if det_clk and not self.last_det_clk:
            mean_swing = self.swing_sum / self.swing_words
            hp, lp = self.model.detector(ctle, mean_swing, self.swap_first)
            self.swing_sum = self.swing_words = 0
            dut.det_hp.value = int(hp)
            dut.det_lp.value = int(lp)
        self.last_det_clk = det_clk
        self.words += 1

    async def run_words(self, words, stop=None):
        """Run up to words words; stop(lane) is asked every TRACE_WORDS words."""
        for _ in range(words):
            await self.step()
            if self.words % TRACE_WORDS == 0:
                self.note()
                if stop is not None and stop(self):
                    return True
        return False

    def note(self):
        ready, beyond = self.status_bits
        self.ready_seen |= bool(ready)
        self.beyond_seen |= bool(beyond)
        ctle, swing, data_code = self.codes
        self.trace.append({"word": self.words, "ctle_code": ctle, "swing_code": swing,
                           "pi_code": data_code, "ready": ready, "beyond_reach": beyond})

    async def write(self, address, data):
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await self.run_words(1)
        dut.reg_write.value = 0
        await self.run_words(1)

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.run_words(2)
        return self.value("reg_rdata")

    async def configure(self, control, start_code=None, swing_start=4, settings=(), cable="14"):
        """Stop bring-up, select the cable, load the settings, then start it again with the control bits given."""
        await self.write(reg.CONTROL, 0)
        await self.write(reg.CABLE, reg.CABLES[cable])
        if start_code is not None:
            await self.write(reg.PRESETS[cable], (swing_start << 8) | start_code)
        for address, data in settings:
            await self.write(address, data)
        await self.write(reg.FLAGS, 0xFF)
        await self.write(reg.CONTROL, control | reg.RUN)

    async def status(self):
        return await self.read(reg.STATUS)

    async def bring_up(self, max_words):
        """Run until ready or beyond_reach, at most max_words words."""
        return await self.run_words(max_words, stop=lambda lane: lane.trace[-1]["ready"]
                                    or lane.trace[-1]["beyond_reach"])

    async def code_history(self, words):
        """The data code at every word for the next words words, unwrapped."""
        codes = np.empty(words)
        for index in range(words):
            await self.run_words(1)
            codes[index] = self.codes[2]
        return np.unwrap(codes * (2 * np.pi / 128)) * (128 / (2 * np.pi))

    def unknown_output_bits(self):
        """Output bits that hold x or z."""
        count = 0
        for name in OUTPUTS:
            text = str(getattr(self.logic, name).value)
            count += sum(1 for char in text.lower() if char not in "01")
        return count
