import math
import tomllib
from pathlib import Path

from cocotb.triggers import First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from elvox.model import LoopParams, Plant, TuningCurve

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "logic_cases.toml"

REF_PERIOD = 8e-9
REF_PERIOD_PS = 8000
LONGEST_SPAN = 1024
TARGET_HZ = 4.0e9
VMID_POINT = 0.55

# register addresses
CONTROL = 0x00
OVERRIDE = 0x01
TARGET_LOW = 0x02
TARGET_HIGH = 0x03
REACH = 0x04
FMON_LENGTH = 0x05
STATUS = 0x06
STATE = 0x07
RESULT = 0x08
COUNT_LOW = 0x09
COUNT_HIGH = 0x0A
SLOPE_LOW = 0x0B
SLOPE_HIGH = 0x0C
EVENTS = 0x0D
FMON_LOW = 0x0E
FMON_HIGH = 0x0F
MON_ZERO = 0x10
MON_NINETY = 0x11
MON_DEVIATION = 0x12
LOCK_COUNT = 0x1A
MON_INDEX = 0x1B
MON_CODE = 0x1C

# control bits
START = 0x01
RESEARCH_ENABLE = 0x02
MONITOR_START = 0x04
FMON_START = 0x08
BAND_OVERRIDE = 0x10
ICP_OVERRIDE = 0x20
CLEAR_LOSS = 0x40

# sequencer states
STATES = ["idle", "bias", "ring_start", "ring_divider", "ring_check", "ring_off", "search", "final",
          "calibrate", "gain", "close", "locked", "lost", "failed", "ring_tune"]


def load_cases(path=CASES):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def loop_params(cases):
    loop = cases["loop"]
    return LoopParams(icp=loop["icp_ua"] * 1e-6, r1=loop["r1_ohm"], c1=loop["c1_pf"] * 1e-12,
                      c2=loop["c2_pf"] * 1e-12, r3=loop["r3_ohm"], c3=loop["c3_pf"] * 1e-12,
                      c_load=loop["c_load_pf"] * 1e-12, kvco=loop["kvco_mhz_per_v"] * 1e6,
                      r_ch=loop["r_ch_ohm"], c_ch=loop["c_ch_pf"] * 1e-12)


def levels(cases):
    return {name: float(value) for name, value in cases["levels"].items()}


def curve_points(cases, offset_mhz=0.0, kvco_scale=1.0):
    """The typed tuning curves in Hz, moved by an offset and scaled in slope about VMID."""
    volts = [float(v) for v in cases["curve"]["vtune"]]
    centre = volts.index(VMID_POINT)
    curves = {}
    for band, megahertz in cases["curve"]["bands"].items():
        middle = megahertz[centre]
        hertz = [(middle + kvco_scale * (f - middle) + offset_mhz) * 1e6 for f in megahertz]
        curves[int(band)] = (volts, hertz)
    return curves


class ShiftedCurve:
    """A tuning curve whose bands can be moved while the plant runs."""

    def __init__(self, curves):
        self.base = TuningCurve(curves)
        self.shift = {}

    def frequency(self, band, vtune):
        return self.base.frequency(band, vtune) + self.shift.get(int(band), 0.0)

    def top(self, band):
        return max(self.base.points[int(band)][1]) + self.shift.get(int(band), 0.0)


class Ring:
    """Mode of each ring start in turn, the first divider's output and rot_det. Starts beyond the list are good.

    good, reverse: the intended mode, either way round.
    upper: the doubled mode divided as a clock, so Q4 runs at twice the count.
    dead, free_upper: the first divider runs free at a frequency of its own that ignores BAND (no ring,
    or the doubled mode above its reach), with ROT high as a detector that kept an old sample gives.
    locked_upper: the doubled mode with the first divider locked to a quarter of it, so Q4 follows
    BAND at the intended count, and rot_det, which cannot sample the doubled mode, keeps what it held.
    rot_det is reset while RING_EN is low.
    """

    STALE = ("dead", "free_upper")

    def __init__(self, starts=(), free_hz=None):
        self.starts = list(starts)
        self.free = dict(free_hz or {})
        self.held = 0
        self.reset()

    def reset(self):
        self.count = 0
        self.running = False
        self.outcome = "good"

    def enable(self, on):
        if on and not self.running:
            self.outcome = self.starts[self.count] if self.count < len(self.starts) else "good"
            self.count += 1
        self.running = on
        if not on:
            self.held = 0
        elif self.outcome in ("good", "upper"):
            self.held = 1
        elif self.outcome == "reverse":
            self.held = 0

    @property
    def rot(self):
        if not self.running:
            return 0
        return 1 if self.outcome in self.STALE else self.held

    @property
    def mode(self):
        return 2.0 if self.outcome == "upper" else 1.0

    @property
    def free_hz(self):
        """The ring frequency that the free-running first divider's output stands for, or None."""
        if self.outcome not in self.STALE:
            return None
        return self.free[self.outcome]


class Monitor:
    """Pair selector, XOR, two-section RC average and clocked comparator against the DAC."""

    def __init__(self, skews_deg=(0.0,) * 8, curvature=0.0, offset_codes=0.0, section_ns=2.5):
        self.skews = list(skews_deg)
        self.curvature = curvature
        self.offset = offset_codes
        self.keep = math.exp(-REF_PERIOD / (section_ns * 1e-9))
        self.first = 0.0
        self.second = 0.0

    def phase(self, k):
        return 45.0 * k + self.skews[k % 8]

    def spacing(self, select):
        if select == 8:
            return 0.0
        if select == 9:
            return self.phase(2) - self.phase(0)
        if select < 8:
            return self.phase(select + 1) - self.phase(select)
        raise ValueError(f"MSEL {select} selects no pair")

    def level(self, select):
        """Averaged XOR level in DAC codes, with the comparator's offset."""
        degrees = self.spacing(select)
        return self.offset + 256.0 / 180.0 * degrees * (1.0 + self.curvature * (degrees / 90.0 - 0.5))

    def expected_code(self, select):
        return min(255, max(0, math.ceil(self.level(select)) - 1))

    def comp(self, enabled, select, dac):
        if not enabled:
            self.first = self.second = 0.0
            return 0
        target = self.level(select)
        self.first = target + (self.first - target) * self.keep
        self.second = self.first + (self.second - self.first) * self.keep
        return int(self.second > dac)


class Outputs:
    __slots__ = ("band", "icp", "hold", "hold_sel", "ring_en", "div_rstb", "msel", "dac", "mon_en",
                 "lock", "band_fail", "gain_fail", "rot_fail", "loss", "state", "rdata")

    def decode(self, bits):
        self.band = bits & 0xF
        self.icp = (bits >> 4) & 0x7
        self.hold = (bits >> 7) & 1
        self.hold_sel = (bits >> 8) & 0x3
        self.ring_en = (bits >> 10) & 1
        self.div_rstb = (bits >> 11) & 1
        self.msel = (bits >> 12) & 0xF
        self.dac = (bits >> 16) & 0xFF
        self.mon_en = (bits >> 24) & 1
        self.lock = (bits >> 25) & 1
        self.band_fail = (bits >> 26) & 1
        self.gain_fail = (bits >> 27) & 1
        self.rot_fail = (bits >> 28) & 1
        self.loss = (bits >> 29) & 1
        self.state = (bits >> 30) & 0xF
        self.rdata = (bits >> 34) & 0xFF


class Bench:
    """The controller closed around the loop model, one reference cycle a step."""

    def __init__(self, dut, curve, params, hold_levels, ring=None, monitor=None):
        self.dut = dut
        self.curve = curve
        self.plant = Plant(curve, params, hold_levels)
        self.ring = ring or Ring()
        self.monitor = monitor or Monitor()
        self.out = Outputs()
        self.out.decode(0)
        self.edge = RisingEdge(dut.REF_CK)
        self.change = ValueChange(dut.probe)
        self.phase = 0.25
        self.cycles = 0
        self.commands = 0
        self.bits = 0
        self.quiet = 0
        self.span = 1
        self.spans = True
        self.rot = 0
        self.comp = 0
        self.watchers = []

    @property
    def vtune(self):
        return self.plant.vtune

    async def cycle(self, budget=1):
        """One reference cycle, or a span of them while the outputs hold VCTRL and stay unchanged."""
        dut = self.dut
        await self.edge
        out = self.out
        bits = dut.probe.value.to_unsigned()
        self.quiet = self.quiet + 1 if bits == self.bits else 0
        self.bits = bits
        out.decode(bits)

        span = 1
        if self.spans and budget >= 16 and self.quiet >= 8 and out.hold and not out.mon_en:
            span = min(int(budget), LONGEST_SPAN)

        self.ring.enable(bool(out.ring_en))
        before = self.plant.divider_phase
        counts = self.plant.run(1, out.band, out.hold, out.hold_sel, out.icp)
        advance = 0.0
        if self.ring.running and out.div_rstb and self.ring.free_hz:
            advance = self.ring.free_hz * REF_PERIOD / 16.0
        elif self.ring.running and out.div_rstb:
            advance = 2.0 * self.ring.mode * (counts["fb_edges"] + self.plant.divider_phase - before)
        else:
            self.phase = 0.25
        dut.phase.value = self.phase
        dut.advance.value = advance
        if span != self.span:
            dut.span.value = self.span = span
        self.commands += 1
        dut.edges.value = self.commands & 1

        rot = self.ring.rot
        if rot != self.rot:
            dut.ROT.value = rot
            self.rot = rot
        comp = self.monitor.comp(out.mon_en, out.msel, out.dac)
        if comp != self.comp:
            dut.COMP.value = comp
            self.comp = comp

        # a span ends early on any change of the outputs, which the plant then sees a cycle late as usual
        elapsed = 1
        if span > 1:
            begin = get_sim_time("ps")
            await First(Timer((span - 1) * REF_PERIOD_PS + REF_PERIOD_PS // 2, "ps"), self.change)
            elapsed = int((get_sim_time("ps") - begin) // REF_PERIOD_PS) + 1
            self.plant.run(elapsed - 1, out.band, out.hold, out.hold_sel, out.icp)

        self.phase = math.fmod(self.phase + advance * elapsed, 2.0)
        self.cycles += elapsed
        for watcher in self.watchers:
            watcher(self)
        return elapsed

    async def step(self, cycles):
        done = 0
        while done < cycles:
            done += await self.cycle(cycles - done)

    async def reset(self):
        dut = self.dut
        dut.RSTB.value = 0
        dut.WE.value = 0
        dut.ADDR.value = 0
        dut.WDATA.value = 0
        dut.ROT.value = self.rot = 0
        dut.COMP.value = self.comp = 0
        dut.span.value = self.span = 1
        await self.step(4)
        dut.RSTB.value = 1
        await self.step(2)
        self.ring.reset()

    async def write(self, address, data):
        dut = self.dut
        dut.ADDR.value = address
        dut.WDATA.value = data
        dut.WE.value = 1
        await self.cycle()
        dut.WE.value = 0

    async def read(self, address):
        self.dut.ADDR.value = address
        await self.step(2)
        return self.out.rdata

    async def read_word(self, low_address):
        low = await self.read(low_address)
        return low | (await self.read(low_address + 1)) << 8

    async def until(self, condition, limit):
        """Steps until condition(outputs) holds. Returns the cycles taken, or None at the limit."""
        start = self.cycles
        while self.cycles - start < limit:
            await self.cycle(limit - (self.cycles - start))
            if condition(self.out):
                return self.cycles - start
        return None
