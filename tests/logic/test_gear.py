"""Gear policy of rtl/gear.sv against directed verdict streams (review R3, F11), and its relock."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

FLAGS = {"L": (1, 0, 0), "S": (0, 1, 0), "K": (0, 0, 1), "-": (0, 0, 0)}
ONEHOT = {0: 0, 1: 1, 2: 2, 4: 3}   # 0: no leg, the loop open


async def start(dut):
    Clock(dut.clk_ref, 20, unit="ns").start()
    dut.rst_n.value = 0
    dut.run.value = 0
    dut.ref_back.value = 0
    dut.large_v.value = dut.small_v.value = dut.lock_v.value = 0
    await Timer(50, unit="ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.clk_ref)
    dut.run.value = 1


async def feed(dut, verdicts):
    """One verdict a cycle, set 1 ns after REF rises as seqdet's flops would; returns, per cycle,
    (gear, lock, lol) after REF's next falling edge, and every gear change's edge ('rise'/'fall')."""
    out, moves = [], []
    for v in verdicts:
        await RisingEdge(dut.clk_ref)
        g_before = int(dut.gear_oh.value)
        await Timer(1, unit="ns")
        dut.large_v.value, dut.small_v.value, dut.lock_v.value = FLAGS[v]
        if int(dut.gear_oh.value) != g_before:
            moves.append("rise")
        await FallingEdge(dut.clk_ref)
        g_mid = int(dut.gear_oh.value)
        await Timer(1, unit="ns")
        g = int(dut.gear_oh.value)
        if g != g_mid:
            moves.append("fall")
        out.append((ONEHOT[g], int(dut.lock.value), int(dut.lol.value)))
    return out, moves


def first(out, pred):
    return next(i for i, o in enumerate(out) if pred(o))


@cocotb.test()
async def acquire_then_lock(dut):
    await start(dut)
    out, moves = await feed(dut, "L" + "K" * 60)
    assert out[0][0] == 3
    # 3x -> 2x after 4 cycles without LARGE, 2x -> 1x after 4 LOCK, LOCK after 32 more
    i2 = first(out, lambda o: o[0] == 2)
    i1 = first(out, lambda o: o[0] == 1)
    il = first(out, lambda o: o[1] == 1)
    assert i1 - i2 == 4, (i2, i1)
    assert il - i1 == 32, (i1, il)
    assert all(o[0] == 1 for o in out[il:])
    assert moves and set(moves) == {"fall"}, moves


@cocotb.test()
async def small_drops_lock_then_3x(dut):
    """Four SMALL in a row drop LOCK; the gear is 1x whenever LOCK is high, and the relock starts
    in 3x at the falling edge of the cycle in which LOCK falls."""
    await start(dut)
    out, _ = await feed(dut, "K" * 50)
    assert out[-1][1] == 1
    out, moves = await feed(dut, "SSS" + "K" + "SSSS" + "K" * 6)
    assert all(o[0] == 1 for o in out if o[1] == 1), out   # 1x whenever LOCK
    assert out[3][1] == 1                          # three SMALL keep LOCK
    lost = first(out, lambda o: o[1] == 0)
    assert out[lost][2] == 1 and lost >= 7
    assert out[lost][0] == 3, out
    assert moves == ["fall"], moves
    assert int(dut.slipped.value) == 0             # SMALL alone: no cycle slipped


@cocotb.test()
async def relock_exits(dut):
    """In a relock (LOL high) 3x is left after 16 LOCK verdicts in a row and 2x after 8; a SMALL
    breaks the run; LOCK returns after 32 more in 1x and clears LOL."""
    await start(dut)
    out, _ = await feed(dut, "K" * 50)
    out, _ = await feed(dut, "SSSS------")            # the flags pass two flops
    assert out[-1][1] == 0 and out[-1][0] == 3, out
    out, _ = await feed(dut, "K" * 10 + "S" + "K" * 70)
    i2 = first(out, lambda o: o[0] == 2)
    i1 = first(out, lambda o: o[0] == 1)
    il = first(out, lambda o: o[1] == 1)
    assert i2 > 10, (i2, out)                      # the SMALL restarted the count of 16
    assert i1 - i2 == 8, (i2, i1)
    assert il - i1 == 32, (i1, il)
    assert out[il][2] == 0, out                    # LOL clears with LOCK


@cocotb.test()
async def large_in_relock_slips(dut):
    """LARGE twice in lock, or LARGE during a relock, marks the loss as slipped (the sequencer's
    new search, R4); LOCK clears it."""
    await start(dut)
    await feed(dut, "K" * 50)
    await feed(dut, "SSSS" + "K")
    assert int(dut.slipped.value) == 0
    await feed(dut, "L" + "-" * 3)
    assert int(dut.slipped.value) == 1
    await feed(dut, "K" * 70)
    assert int(dut.lock.value) == 1 and int(dut.slipped.value) == 0


@cocotb.test()
async def ref_back_relocks(dut):
    """REF's return (ref_back) drops LOCK and starts a relock in 3x, with no slip."""
    await start(dut)
    out, _ = await feed(dut, "K" * 50)
    assert out[-1][1] == 1
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    dut.ref_back.value = 1
    await RisingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    dut.ref_back.value = 0
    assert int(dut.lock.value) == 0 and int(dut.lol.value) == 1
    await FallingEdge(dut.clk_ref)
    await Timer(1, unit="ns")
    assert ONEHOT[int(dut.gear_oh.value)] == 3
    assert int(dut.slipped.value) == 0


@cocotb.test()
async def two_large_go_3x(dut):
    await start(dut)
    out, _ = await feed(dut, "K" * 50)
    assert out[-1][1] == 1
    out, _ = await feed(dut, "L" + "KKKK" + "L" + "K" * 4)
    assert all(o[1] == 1 and o[0] == 1 for o in out), "lone LARGE five cycles apart keeps LOCK"
    out, _ = await feed(dut, "LSL" + "K" * 6)
    assert all(o[0] == 1 for o in out if o[1] == 1)   # 1x whenever LOCK
    lost = first(out, lambda o: o[1] == 0)
    assert out[lost][2] == 1
    assert any(o[0] == 3 for o in out[lost:]), out


@cocotb.test()
async def run_low_no_leg_then_3x(dut):
    """The loop opened (calibration): no leg and LOCK clear from the next falling edge (review H1);
    closed again, it starts in 3x, the gear moving on a falling edge."""
    await start(dut)
    out, _ = await feed(dut, "K" * 50)
    assert out[-1][1] == 1
    dut.run.value = 0
    out, _ = await feed(dut, "KK")
    assert out[0][0] == 0 and out[-1] == (0, 0, 0), out
    dut.run.value = 1
    out, moves = await feed(dut, "--")
    assert out[0][0] == 3, out
    assert moves == ["fall"], moves
