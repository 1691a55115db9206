"""pll_ctrl out of reset: every output 0 or 1, never X or Z."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

OUTPUTS = ["rdata", "en", "bfast", "rst_loop", "cal", "psel", "band", "trim", "gear", "n", "d", "oe",
           "lock", "lol", "band_fail", "ref_lost", "rgate"]


def unresolved(dut):
    return [f"{name}={getattr(dut, name).value}" for name in OUTPUTS
            if not getattr(dut, name).value.is_resolvable]


@cocotb.test()
async def no_x_after_reset(dut):
    # inputs held at fixed levels; FB still, as before the ring starts
    dut.rst_n.value = 0
    dut.fb.value = 0
    dut.large_v.value = dut.small_v.value = dut.lock_v.value = 0
    dut.addr.value = 7
    dut.wdata.value = 0
    dut.we.value = 0
    await Timer(1, unit="ns")
    bad = unresolved(dut)
    assert not bad, f"in reset: {bad}"
    Clock(dut.clk_ref, 20, unit="ns").start()
    await ClockCycles(dut.clk_ref, 3)
    dut.rst_n.value = 1
    for _ in range(80):
        await ClockCycles(dut.clk_ref, 1)
        await Timer(1, unit="ns")
        bad = unresolved(dut)
        assert not bad, f"after reset: {bad}"
    assert int(dut.oe.value) == 0 and int(dut.lock.value) == 0
    assert int(dut.trim.value) == 35 and int(dut.n.value) == 16
    # the loop is still open (bias, park): CAL high and no leg enabled (review H1)
    assert int(dut.cal.value) == 1 and int(dut.gear.value) == 0b000


@cocotb.test()
async def registers_refuse_and_flag(dut):
    Clock(dut.clk_ref, 20, unit="ns").start()
    dut.rst_n.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    await ClockCycles(dut.clk_ref, 2)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_ref, 3)

    async def write(addr, value):
        dut.addr.value, dut.wdata.value, dut.we.value = addr, value, 1
        await ClockCycles(dut.clk_ref, 1)
        dut.we.value = 0

    async def read(addr):
        dut.addr.value = addr       # RDATA follows at the next REF edge
        await ClockCycles(dut.clk_ref, 1)
        await Timer(1, unit="ns")
        return int(dut.rdata.value)

    for addr, bad in [(1, 7), (1, 17), (2, 3), (2, 16), (6, 3)]:
        await write(addr, bad)
        dut.addr.value = 0
        await ClockCycles(dut.clk_ref, 1)
        assert (await read(7)) >> 7 & 1, f"value {bad} at {addr} not flagged"
        dut.addr.value = 0
        await ClockCycles(dut.clk_ref, 1)
        assert not ((await read(7)) >> 7 & 1), "REFUSED not cleared by its read"
    assert await read(1) == 16 and await read(2) == 1
    await write(1, 9)
    await write(2, 8)
    assert await read(1) == 9 and await read(2) == 8
    assert not ((await read(7)) >> 7 & 1)


@cocotb.test()
async def manual_codes_and_gear_on_falling_edge(dut):
    Clock(dut.clk_ref, 20, unit="ns").start()
    dut.rst_n.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.fb.value = 0
    dut.large_v.value = dut.small_v.value = dut.lock_v.value = 0
    await ClockCycles(dut.clk_ref, 2)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_ref, 3)
    for addr, value in [(4, 5), (5, 20), (6, 2), (0, 0b101)]:
        dut.addr.value, dut.wdata.value, dut.we.value = addr, value, 1
        await ClockCycles(dut.clk_ref, 1)
    dut.we.value = 0
    await Timer(1, unit="ns")
    assert int(dut.band.value) == 5 and int(dut.trim.value) == 20
    await FallingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    assert int(dut.gear.value) == 0b000, "a leg enabled while the loop is open (CAL high)"
    # bias, park and re-park: the loop closes about 80 REF cycles after reset
    for _ in range(200):
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        if int(dut.u_seq.run.value):
            break
    assert int(dut.u_seq.run.value), "the manual start-up never closed the loop"
    assert int(dut.gear.value) == 0b000 and int(dut.cal.value) == 1, \
        "gear or CAL moved on REF's rising edge"
    await FallingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    assert int(dut.gear.value) == 0b010 and int(dut.cal.value) == 0, \
        "the manual gear and CAL's fall not on the same falling edge"
