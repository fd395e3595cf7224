import cocotb
from cocotb.triggers import FallingEdge

from counting import reset, run_cocotb, start_clock

CTRL, STATUS = 0x00, 0x01


def ctrl(n, enable=1, mantissa=1, exponent=5, override=0, band=0):
    return enable | n << 1 | mantissa << 6 | exponent << 10 | override << 14 | band << 15


async def begin(dut):
    start_clock(dut)
    for name in ("address", "write", "write_data", "state", "reason", "fail_state", "locked", "table_valid",
                 "band", "word", "step_entry", "monitor_count", "monitor_imbalance", "monitor_flag",
                 "monitor_miss", "monitor_run"):
        getattr(dut, name).value = 0
    await reset(dut)


async def write(dut, address, data):
    dut.address.value = address
    dut.write_data.value = data
    dut.write.value = 1
    await FallingEdge(dut.clk)
    dut.write.value = 0
    pulses = (int(dut.ki_load.value), int(dut.n_changed.value))
    await FallingEdge(dut.clk)
    return pulses


async def read(dut, address):
    dut.address.value = address
    await FallingEdge(dut.clk)
    return dut.read_data.value.to_unsigned()


def refused(status):
    return status >> 7 & 3


# KNOWN ANSWERS
@cocotb.test()
async def reset_values(dut):
    await begin(dut)
    assert await read(dut, CTRL) == ctrl(16, enable=0)
    assert await read(dut, STATUS) == 0


@cocotb.test()
async def refused_writes_keep_ctrl(dut):
    await begin(dut)
    assert await write(dut, CTRL, ctrl(13)) == (1, 1)
    for data in (ctrl(9), ctrl(17), ctrl(31), ctrl(0)):
        assert await write(dut, CTRL, data) == (0, 0)
        assert await read(dut, CTRL) == ctrl(13)
        assert refused(await read(dut, STATUS)) == 1, hex(data)
    await write(dut, STATUS, 0)
    assert refused(await read(dut, STATUS)) == 3

    # Ki alone loads the gain without a restart, and an accepted write clears the reason
    assert await write(dut, CTRL, ctrl(13, mantissa=3)) == (1, 0)
    assert refused(await read(dut, STATUS)) == 0
    assert await write(dut, CTRL, ctrl(10, mantissa=3, override=1, band=31)) == (1, 1)
    assert await read(dut, CTRL) == ctrl(10, mantissa=3, override=1, band=31)


@cocotb.test()
async def n_is_checked_only_when_enabling(dut):
    await begin(dut)
    assert await write(dut, CTRL, ctrl(13)) == (1, 1)
    assert await write(dut, CTRL, 0) == (1, 1)
    assert await read(dut, CTRL) == 0
    assert refused(await read(dut, STATUS)) == 0
    assert await write(dut, CTRL, ctrl(17, enable=0)) == (1, 1)
    assert await write(dut, CTRL, ctrl(17)) == (0, 0)
    assert refused(await read(dut, STATUS)) == 1
    assert await read(dut, CTRL) == ctrl(17, enable=0)


@cocotb.test()
async def ki_mantissa_zero_is_refused_when_enabling(dut):
    await begin(dut)
    assert await write(dut, CTRL, ctrl(13, mantissa=2)) == (1, 1)
    for data in (ctrl(13, mantissa=0), ctrl(13, mantissa=0, exponent=9), ctrl(16, mantissa=0)):
        assert await write(dut, CTRL, data) == (0, 0)
        assert await read(dut, CTRL) == ctrl(13, mantissa=2)
        assert refused(await read(dut, STATUS)) == 2, hex(data)

    # N out of range is named first, and a disabling write may carry Ki = 0
    assert await write(dut, CTRL, ctrl(9, mantissa=0)) == (0, 0)
    assert refused(await read(dut, STATUS)) == 1
    assert await write(dut, CTRL, ctrl(13, enable=0, mantissa=0)) == (1, 0)
    assert refused(await read(dut, STATUS)) == 0
    assert await write(dut, CTRL, 0) == (1, 1)
    assert await read(dut, CTRL) == 0
    assert refused(await read(dut, STATUS)) == 0


@cocotb.test()
async def monitor_imbalance_is_sign_extended(dut):
    await begin(dut)
    dut.monitor_imbalance.value = -5
    assert await read(dut, 0x05) == (1 << 32) - 5


# PYTEST ENTRY
def test_registers():
    run_cocotb(__file__, "registers", "test_registers")
