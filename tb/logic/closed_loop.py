"""Reference clock, register port and analog model around okapi_pll_logic,
stepped one reference cycle at a time."""

import itertools
from pathlib import Path

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from logic_checks import package_constants

PERIOD_PS = 4000
HALF_PS = PERIOD_PS // 2
# the detector's output latch changes this long after the reference edge
EARLY_DELAY_PS = 50
# fcnt pulses are narrower than the shortest fcnt period of the ring (357 ps
# at 11.2 GHz), so a fall never overtakes the next rise
FCNT_HIGH_PS = 150
PORT_DELAY_PS = 1
RESET_RELEASE_PS = 1000
PACKAGE = Path(__file__).resolve().parents[2] / "rtl" / "pll_pkg.sv"
ADDRESS = {name[len("ADDR_"):]: value for name, value in package_constants(PACKAGE.read_text()).items()
           if name.startswith("ADDR_")}
FILTER_PORTS = ("gear", "run", "load", "track_beta", "track_alpha", "integrator", "hold_integral")
SEQUENCER_PORTS = ("state", "band_step_write", "load_fine")


def find_instance(dut, ports):
    """The first instance under the top that has every one of the ports,
    so that the testbench does not depend on instance names."""
    pending = [dut]
    for _ in range(1000):
        if not pending:
            break
        handle = pending.pop(0)
        for child in handle:
            if type(child).__name__ != "HierarchyObject":
                continue
            names = {signal._name for signal in child}
            if all(port in names for port in ports):
                return child
            pending.append(child)
    raise RuntimeError(f"no instance with ports {', '.join(ports)}")


class ClosedLoop:
    """One call of step() is one reference cycle: the rising edge, the
    outputs read just after it, the analog model's cycle, and the fcnt and
    early edges that follow from it."""

    def __init__(self, dut, analog, temperature=None):
        self.dut = dut
        self.analog = analog
        self.temperature = temperature
        self.filter = find_instance(dut, FILTER_PORTS)
        self.sequencer = find_instance(dut, SEQUENCER_PORTS)
        self.time_ps = 0
        self.base_ps = 0
        self.edge_ps = 0
        self.perturbation_s = 0.0
        self.cycle = 0
        self.events = []
        self.order = itertools.count()
        self.port = (ADDRESS["STATUS"], 0, 0)
        self.trace = {key: [] for key in (
            "time_ps", "band", "fine", "dco_en", "div_rstb", "lock", "cal_fail", "trim", "rdata",
            *FILTER_PORTS, *SEQUENCER_PORTS, "early", "phase_error", "fcnt_total", "fcnt_edges")}

    def _schedule(self, time_ps, signal, value):
        self.events.append((time_ps, next(self.order), signal, value))

    async def _advance(self, time_ps):
        # events at the edge itself go in before the edge
        self.events.sort(key=lambda event: event[:2])
        while self.events and self.events[0][0] <= time_ps:
            moment = self.events[0][0]
            if moment <= self.time_ps:
                raise RuntimeError(f"event at {moment} ps, now {self.time_ps} ps")
            await Timer(moment - self.time_ps, unit="ps")
            self.time_ps = moment
            while self.events and self.events[0][0] == moment:
                _, _, signal, value = self.events.pop(0)
                signal.value = value
        if time_ps > self.time_ps:
            await Timer(time_ps - self.time_ps, unit="ps")
            self.time_ps = time_ps

    def shift_reference(self, shift_s):
        """Moves every later reference edge by the shift (a phase step)."""
        self.perturbation_s = shift_s

    async def step(self):
        dut = self.dut
        await self._advance(self.edge_ps)
        edge = self.edge_ps
        dut.ref_clk.value = 1
        await ReadOnly()

        band = int(dut.band.value)
        fine = int(dut.fine.value)
        dco_en = int(dut.dco_en.value)
        div_rstb = int(dut.div_rstb.value)
        trace = self.trace
        trace["time_ps"].append(edge)
        trace["band"].append(band)
        trace["fine"].append(fine)
        trace["dco_en"].append(dco_en)
        trace["div_rstb"].append(div_rstb)
        trace["lock"].append(int(dut.lock.value))
        trace["cal_fail"].append(int(dut.cal_fail.value))
        trace["trim"].append(int(dut.trim.value))
        trace["rdata"].append(int(dut.reg_rdata.value))
        for port in FILTER_PORTS:
            trace[port].append(int(getattr(self.filter, port).value))
        for port in SEQUENCER_PORTS:
            trace[port].append(int(getattr(self.sequencer, port).value))

        temperature = self.temperature(self.cycle) if callable(self.temperature) else self.temperature
        result = self.analog.cycle(band, fine, dco_en, div_rstb, temperature=temperature,
                                   perturbation_s=self.perturbation_s)
        trace["early"].append(int(result.early))
        trace["phase_error"].append(float(result.phase_error_s))
        trace["fcnt_total"].append(int(result.fcnt_total))
        trace["fcnt_edges"].append(len(result.fcnt_edges))

        # the model's reference edges, jitter and steps included
        self.edge_ps = self.base_ps + int(round(result.next_reference_s * 1e12))
        if self.edge_ps <= edge + HALF_PS:
            raise RuntimeError(f"reference edge at {self.edge_ps} ps after {edge} ps")
        self._schedule(edge + PORT_DELAY_PS, dut.reg_addr, self.port[0])
        self._schedule(edge + PORT_DELAY_PS, dut.reg_wdata, self.port[1])
        self._schedule(edge + PORT_DELAY_PS, dut.reg_we, self.port[2])
        self._schedule(edge + HALF_PS, dut.ref_clk, 0)
        for offset in result.fcnt_edges:
            rise = edge + max(1, int(round(float(offset) * 1e12)))
            self._schedule(rise, dut.fcnt, 1)
            self._schedule(rise + FCNT_HIGH_PS, dut.fcnt, 0)
        self._schedule(self.edge_ps + EARLY_DELAY_PS, dut.early, int(result.early))
        self.cycle += 1

    async def run(self, cycles, stop=None):
        """Steps at most the given number of cycles, or until stop(trace)."""
        for _ in range(cycles):
            await self.step()
            if stop is not None and stop(self.trace):
                return True
        return False

    async def reset(self, cycles=4):
        """Starts the reference clock one period after the present time,
        which may follow an earlier loop's read-only phase, with rst_n low
        for the given cycles."""
        dut = self.dut
        await Timer(1, unit="ps")
        self.time_ps = int(get_sim_time(unit="ps"))
        self.base_ps = self.time_ps + PERIOD_PS
        self.edge_ps = self.base_ps
        dut.ref_clk.value = 0
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.fcnt.value = 0
        dut.reg_addr.value = self.port[0]
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        await self.run(cycles)
        self._schedule(self.trace["time_ps"][-1] + RESET_RELEASE_PS, dut.rst_n, 1)
        await self.run(cycles)

    async def write(self, name, value):
        """Register write, sampled on the next edge."""
        self.port = (ADDRESS[name] if isinstance(name, str) else name, value, 1)
        await self.step()
        self.port = (ADDRESS["STATUS"], 0, 0)

    async def read(self, name):
        """Register value, two cycles: the address is sampled on the first
        edge after it is set, and read data is valid just after that edge."""
        self.port = (ADDRESS[name] if isinstance(name, str) else name, 0, 0)
        await self.step()
        await self.step()
        self.port = (ADDRESS["STATUS"], 0, 0)
        return self.trace["rdata"][-1]

