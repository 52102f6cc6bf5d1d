"""Slice plant around the logic"""

import math
import os
import sys

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.types import Logic
from cocotb.utils import get_sim_time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import plant  # noqa: E402

# Register map
CONTROL, STATUS, ZQ_CODES, ZQ_CYCLES = 0x0, 0x1, 0x2, 0x3
ERRORS, FAILED_CHECKS = 0xC, 0xD
TRIM_REGISTERS = (0xE, 0xF)
TRAIN, ZQ_ONLY, STROBE_ONLY, READ_CHECK, WRITE_BURST, VREF_ONLY, TRIM_ONLY = 2, 4, 8, 16, 32, 64, 128

STATUS_BITS = ["busy", "pu_fail", "pd_fail", "pu_crossed", "pd_crossed", "strobe_fail",
               "trim_fail_t", "trim_fail_c", "vref_fail", "verify_fail", "slip_moved", "zq_watchdog",
               "refused", "offset_fail"]
REFUSED = 1 << STATUS_BITS.index("refused")

# Far-end burst timing after the clock edge that asserts read_command, in ps
STATIC_PREAMBLE_PS = 25_000
FIRST_EDGE_PS = 65_000
STROBE_PERIOD_PS = 2 * plant.UI_PS
VREF_SETTLE_PS = 100_000

WORD_CLOCK_PS = 10_000

# Loopback: the slice's own strobe reaches its receivers this long after the loopback pins are set,
# a trim code must stand this long before a release, and the retimed divider reset needs this long
# with the strobe still running
LOOPBACK_FIRST_EDGE_PS = 8_000
LOOPBACK_STROBE_T, LOOPBACK_STROBE_C = 0xAA, 0x55
TRIM_SETTLE_PS = 5_000
LOOPBACK_STOP_PS = 5_000
LOOPBACK_CYCLES = 256

# Controller's strobe words and receiver enable, as for a read: strobe static, receivers on
CONTROLLER_PINS = {"ctrl_strobe_t": 0x00, "ctrl_strobe_c": 0xFF, "ctrl_rx_en": 1}


def channel_register(channel, field):
    return 4 + 4 * channel + {"vref": 0, "dqs_t": 1, "dqs_c": 2, "slip": 3}[field]


def now_ps():
    return get_sim_time("ps")


def trim_register(value):
    """Fields of a channel's TRIM register."""
    return {"trim_t": value & 0x3F, "range_t": bool(value >> 6 & 1), "trim_c": value >> 8 & 0x3F,
            "range_c": bool(value >> 14 & 1), "silent": bool(value >> 15 & 1)}


class SliceBench:
    def __init__(self, dut, params, log, seed=1, period_scale=1.0, phase_ps=0.0,
                 phase_step_ps=0.0, rotation_bits=0, calibration_only=False, unknown_ps=0,
                 flipped=(), trim_channel="long", loopback_strobe=True, loopback_edge_ps=LOOPBACK_FIRST_EDGE_PS):
        self.dut = dut
        self.log = log
        if calibration_only:
            self.plants = [plant.CalibrationPlant(params)]
            self.trims = [None]
        else:
            self.plants = [plant.Plant(params, seed=seed, period_scale=period_scale)]
            self.trims = [plant.slicer_trim(params, trim_channel)]
        self.rotation = [rotation_bits]
        self.channel = 0
        self.period_scale = period_scale
        self.phase_ps = phase_ps
        self.phase_step_ps = phase_step_ps
        self.violations = []
        self.bursts = 0
        self.write_errors = []
        self.vref_gaps_ps = []
        self.last_vref_change = -math.inf
        self.previous_vref = 32
        self.driven_until = -math.inf
        self.driven_from = math.inf
        self.released = False
        self.unknown_ps = unknown_ps
        self.flipped = tuple(flipped)
        self.tasks = []

        # loopback state
        self.loopback_strobe = loopback_strobe
        self.loopback_edge_ps = loopback_edge_ps
        self.loopback_since = None
        self.loopback_counts = []
        self.loopback_releases = []
        self.trim_changed_at = -math.inf
        self.rx_reset_raised_at = -math.inf

    def add_channel(self, params, rotation_bits=0, seed=2, trim_channel="short"):
        self.plants.append(plant.Plant(params, seed=seed, period_scale=self.period_scale))
        self.rotation.append(rotation_bits)
        self.trims.append(plant.slicer_trim(params, trim_channel))

    @property
    def plant(self):
        return self.plants[self.channel]

    @property
    def trim(self):
        return self.trims[self.channel]

    def violation(self, text):
        if len(self.violations) < 20:
            self.log.error("violation: %s", text)
        self.violations.append(text)

    # Bring-up
    async def start(self):
        self.zq = plant.Comparators(self.plant.params)
        for name, value in CONTROLLER_PINS.items():
            getattr(self.dut, name).value = value
        self.dut.reset_n.value = 0
        for _ in range(4):
            await RisingEdge(self.dut.clk)
        self.dut.reset_n.value = 1
        await RisingEdge(self.dut.clk)
        for routine in (self.comparators(), self.far_end(), self.monitors(), self.rx_reset_rule(),
                        self.write_checker(), self.loopback_pins()):
            self.tasks.append(cocotb.start_soon(routine))

    def stop(self):
        """End the plant's routines, so that another bench can reset and drive the same logic."""
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    # Register access
    async def write_register(self, address, value):
        await self.write_registers([(address, value)])

    async def write_registers(self, writes):
        """Writes on consecutive word clocks."""
        await FallingEdge(self.dut.clk)
        for address, value in writes:
            self.dut.reg_address.value = address
            self.dut.reg_write_data.value = value
            self.dut.reg_write.value = 1
            await FallingEdge(self.dut.clk)
        self.dut.reg_write.value = 0

    async def clear_refused(self):
        await self.write_register(STATUS, REFUSED)

    async def read_register(self, address):
        await FallingEdge(self.dut.clk)
        self.dut.reg_address.value = address
        await Timer(1, "ns")
        return int(self.dut.reg_read_data.value)

    async def status(self):
        value = await self.read_register(STATUS)
        return {name: bool(value >> bit & 1) for bit, name in enumerate(STATUS_BITS)}

    async def command(self, bits, limit_clocks=200_000):
        """Issue a command and wait for busy to fall, bounded in word clocks."""
        await self.write_register(CONTROL, self.channel | bits)
        return await self.wait_idle(limit_clocks)

    async def wait_idle(self, limit_clocks=200_000):
        """Word clocks until busy falls, starting three clocks on."""
        for _ in range(3):
            await RisingEdge(self.dut.clk)
        for clock in range(limit_clocks):
            await RisingEdge(self.dut.clk)
            if not self.dut.busy.value:
                return clock
        raise TimeoutError(f"still busy after {limit_clocks} word clocks")

    async def select_channel(self, channel):
        self.channel = channel
        return await self.command(0)

    async def codes(self):
        channel = self.channel
        return {
            "vref_code": await self.read_register(channel_register(channel, "vref")),
            "dqs_code_t": await self.read_register(channel_register(channel, "dqs_t")),
            "dqs_code_c": await self.read_register(channel_register(channel, "dqs_c")),
            "bit_slip": await self.read_register(channel_register(channel, "slip")),
        }

    async def trim_codes(self, channel=None):
        return trim_register(await self.read_register(TRIM_REGISTERS[self.channel if channel is None else channel]))

    async def calibration_codes(self):
        value = await self.read_register(ZQ_CODES)
        return value & 0x3F, (value >> 8) & 0x3F

    def applied_codes(self):
        """Codes on the slice pins, decoded from the thermometer outputs."""
        codes = []
        for signal in (self.dut.pu_code, self.dut.pd_code):
            value = int(signal.value)
            codes.append(plant.legs_to_code(value & 0x1FFFF, value >> 17))
        return codes

    # Comparators decide comparator_decision_ns after their input moves
    async def comparators(self):
        previous = None
        while True:
            await FallingEdge(self.dut.clk)
            params = self.plant.params
            inputs = (int(self.dut.pu_code.value), int(self.dut.pd_code.value),
                      int(self.dut.zq_select.value), int(self.dut.zq_en.value))
            if inputs == previous:
                continue
            previous = inputs
            pu_code, pd_code = self.applied_codes()
            if pu_code is None or pd_code is None:
                self.violation(f"calibration code not a thermometer: {inputs[0]:05x} {inputs[1]:05x}")
                continue
            try:
                decision = plant.comparator_outputs(params, bool(inputs[2]), pu_code, pd_code, bool(inputs[3]))
            except KeyError as missing:
                self.violation(str(missing))
                decision = (False, False)

            # Inputs move on the rising edge half a clock back
            changed_at = now_ps() - WORD_CLOCK_PS // 2
            self.zq.decision_changed(changed_at / 1000, decision)
            # Round the wake-up up to whole picoseconds, because a wake-up rounded down lands
            # before the decision and the comparator output would never move.
            self.tasks.append(cocotb.start_soon(
                self.decide(changed_at + math.ceil(params["comparator_decision_ns"] * 1000))))

    async def decide(self, decided_at):
        if decided_at > now_ps():
            await Timer(decided_at - now_ps(), "ps")
        high, low = self.zq.outputs(now_ps() / 1000)

        # Hold an output that changes unknown for unknown_ps first, as a comparator still resolving
        if self.unknown_ps:
            changed = False
            for signal, value in ((self.dut.zq_high, high), (self.dut.zq_low, low)):
                if str(signal.value) != str(int(value)):
                    signal.value = Logic("X")
                    changed = True
            if changed:
                await Timer(self.unknown_ps, "ps")
        self.dut.zq_high.value = int(high)
        self.dut.zq_low.value = int(low)

    # Far end: static DQS, toggle preamble, PRBS7 burst
    async def far_end(self):
        while True:
            await FallingEdge(self.dut.clk)
            if not self.dut.read_command.value:
                continue
            command_at = now_ps() - WORD_CLOCK_PS // 2
            if command_at < self.driven_until:
                self.violation("read command during a burst")
            if self.dut.rx_select.value or self.dut.tx_en.value:
                self.violation("read command while the slice drives its pads or selects Vref")
            self.bursts += 1
            self.vref_gaps_ps.append(command_at - self.last_vref_change)
            phase = (self.phase_ps + self.phase_step_ps * self.bursts) % STROBE_PERIOD_PS
            first_edge = command_at + FIRST_EDGE_PS + phase
            self.driven_from = command_at + STATIC_PREAMBLE_PS
            self.driven_until = first_edge + plant.burst_strobe_cycles() * STROBE_PERIOD_PS * self.period_scale

            # Wait for the release, then build the burst from the codes it sees
            if self.dut.rx_reset.value:
                await First(FallingEdge(self.dut.rx_reset), Timer(FIRST_EDGE_PS + 35_000, "ps"))
            if self.dut.rx_reset.value:
                continue
            release = now_ps() - first_edge
            settled = now_ps() - self.last_vref_change >= VREF_SETTLE_PS
            vref_code = int(self.dut.vref_code.value) if settled else self.previous_vref
            words = self.plant.burst_bytes(int(self.dut.dqs_code_t.value), int(self.dut.dqs_code_c.value),
                                           self.plant.vref_v(vref_code), release,
                                           self.rotation[self.channel], self.flipped)
            await self.drive_bytes(first_edge, words)

    async def drive_bytes(self, first_edge, words):
        for value, rise in words:
            data_at = round(first_edge + rise - STROBE_PERIOD_PS * 2)
            if data_at > now_ps():
                await Timer(data_at - now_ps(), "ps")
            self.dut.rx_clk.value = 0
            self.dut.rx_data.value = value
            await Timer(max(1, round(first_edge + rise) - now_ps()), "ps")

            # The divider stops as soon as rx_reset is asserted.
            if self.dut.rx_reset.value:
                break
            self.dut.rx_clk.value = 1
        await Timer(round(STROBE_PERIOD_PS * 2), "ps")
        self.dut.rx_clk.value = 0

    # Rules the logic must keep on every clock
    async def monitors(self):
        codes = (int(self.dut.dqs_code_t.value), int(self.dut.dqs_code_c.value))
        trims = (int(self.dut.trim_t.value), int(self.dut.trim_c.value))
        vref = int(self.dut.vref_code.value)
        while True:
            await FallingEdge(self.dut.clk)
            time = now_ps()
            new_codes = (int(self.dut.dqs_code_t.value), int(self.dut.dqs_code_c.value))
            if new_codes != codes and not self.dut.rx_reset.value:
                self.violation(f"strobe code changed from {codes} to {new_codes} out of reset")
            codes = new_codes
            new_trims = (int(self.dut.trim_t.value), int(self.dut.trim_c.value))
            if new_trims != trims:
                if not self.dut.rx_reset.value:
                    self.violation(f"trim codes changed from {trims} to {new_trims} out of reset")
                self.trim_changed_at = time - WORD_CLOCK_PS // 2
                trims = new_trims
            new_vref = int(self.dut.vref_code.value)
            if new_vref != vref:
                self.previous_vref = vref
                self.last_vref_change = time - WORD_CLOCK_PS // 2
                vref = new_vref
            if not self.dut.odt_en.value and not self.dut.tx_en.value:
                self.violation("termination off while not writing")

    # The divider runs only while the far end drives DQS, checked on every edge of rx_reset and at
    # the end of each drive
    async def rx_reset_rule(self):
        while True:
            await self.dut.rx_reset.value_change
            time = now_ps()
            if not self.dut.rx_reset.value:
                if time - self.trim_changed_at < TRIM_SETTLE_PS:
                    self.violation(f"rx_reset released {time - self.trim_changed_at} ps after a trim code change")
                if self.dut.rx_select.value:
                    self.released = "loopback"
                    self.loopback_release(time)
                    continue
                self.released = True
                self.tasks.append(cocotb.start_soon(self.drive_end_check(self.driven_until)))
                if not self.driven_from <= time <= self.driven_until:
                    self.violation(f"rx_reset released at {time} ps, outside the far end's drive")
            elif self.released == "loopback":
                self.released = False
                self.rx_reset_raised_at = time
            elif self.released:
                self.released = False
                self.rx_reset_raised_at = time
                if time >= self.driven_until:
                    self.violation(f"rx_reset asserted at {time} ps, after the far end's drive ended "
                                   f"at {self.driven_until} ps")

    async def drive_end_check(self, driven_until):
        if round(driven_until) > now_ps():
            await Timer(round(driven_until) - now_ps(), "ps")
        if not self.dut.rx_reset.value:
            self.violation(f"rx_reset low at {now_ps()} ps, when the far end's drive ends")

    # Each write burst must carry the fixed-seed PRBS7, and a loopback must hold DQ high
    async def write_checker(self):
        while True:
            await RisingEdge(self.dut.tx_en)
            bits = []
            loopback = None
            while True:
                await FallingEdge(self.dut.clk200)
                if loopback is None:
                    loopback = bool(self.dut.rx_select.value)
                if not self.dut.tx_en.value:
                    break
                value = int(self.dut.tx_data.value)
                bits.extend((value >> (7 - i)) & 1 for i in range(8))
            if loopback:
                if 0 in bits:
                    self.violation(f"DQ not held high in the loopback: {bits.count(0)} zeros on tx_data")
                continue
            reference = plant.prbs7_bits(plant.PRBS_BITS)
            errors = plant.PRBS_BITS
            if 0 in bits:
                start = bits.index(0)
                sent = bits[start:start + plant.PRBS_BITS]
                errors = sum(a != b for a, b in zip(sent, reference)) + plant.PRBS_BITS - len(sent)
            self.write_errors.append(errors)
            self.log.info("write burst: %d bits on tx_data, %d errors", len(bits), errors)

    # Loopback: the slice's own write strobe clocks its receive path while both slicer inputs
    # sit on Vref, so each slicer decides by its threshold at the applied trim code alone
    def loopback_pins_wrong(self):
        dut = self.dut
        expected = {"tx_en": 1, "rx_en": 1, "strobe_t": LOOPBACK_STROBE_T, "strobe_c": LOOPBACK_STROBE_C,
                    "tx_data": 0xFF}
        return [f"{name}={int(getattr(dut, name).value):#x}" for name, value in expected.items()
                if int(getattr(dut, name).value) != value]

    async def loopback_pins(self):
        """Loopback pins on every clock, and the controller's pins passed on outside it."""
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            time = now_ps() - WORD_CLOCK_PS // 2
            if dut.rx_select.value:
                if self.loopback_since is None:
                    self.loopback_since = time
                wrong = self.loopback_pins_wrong()
                if wrong:
                    self.violation(f"loopback with {', '.join(wrong)}")
                continue
            if self.loopback_since is not None:
                self.loopback_since = None
                if not dut.reset_n.value:
                    pass
                elif not dut.rx_reset.value:
                    self.violation("loopback ended with rx_reset low")
                elif time - self.rx_reset_raised_at < LOOPBACK_STOP_PS:
                    self.violation(f"loopback ended {time - self.rx_reset_raised_at} ps after rx_reset rose")
            for pin, source in (("rx_en", "ctrl_rx_en"), ("strobe_t", "ctrl_strobe_t"), ("strobe_c", "ctrl_strobe_c")):
                if int(getattr(dut, pin).value) != int(getattr(dut, source).value):
                    self.violation(f"{pin} does not follow {source} outside the trim")

    def loopback_release(self, time):
        """Judge a divider release in the loopback and drive its bytes."""
        wrong = self.loopback_pins_wrong()
        if wrong:
            self.violation(f"rx_reset released in the loopback with {', '.join(wrong)}")
        if self.loopback_since is None or time < self.loopback_since + self.loopback_edge_ps:
            self.violation(f"rx_reset released at {time} ps, before the loopback strobe arrived")
            return
        if time - self.last_vref_change < VREF_SETTLE_PS:
            self.violation(f"rx_reset released in the loopback {time - self.last_vref_change} ps after a Vref change")
        codes = (int(self.dut.trim_t.value), int(self.dut.trim_c.value))
        self.loopback_counts.append(codes)
        self.loopback_releases.append(time)
        if not self.loopback_strobe:
            return

        # Strobe edges run on from the loopback's first crossing; start a few cycles before the release
        period = STROBE_PERIOD_PS * self.period_scale
        first_edge = self.loopback_since + self.loopback_edge_ps
        first_edge += period * max(0, math.floor((time - first_edge) / period) - 2)
        bits = [plant.slicer_decision(self.trim[slicer], code, 0.0) for slicer, code in zip("tc", codes)]
        words = self.plant.loopback_bytes(int(self.dut.dqs_code_c.value), time - first_edge, *bits,
                                          cycles=LOOPBACK_CYCLES)
        self.tasks.append(cocotb.start_soon(self.drive_bytes(first_edge, words)))
