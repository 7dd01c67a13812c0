# Register map and register port
from dataclasses import dataclass


class RegisterError(ValueError):
    """A register access that the map refuses or that the RTL flagged."""


@dataclass(frozen=True)
class Register:
    address: int
    writable: int
    signed_bits: int = 0


REGISTERS = {
    "CONTROL": Register(0x00, 0x007F),
    "BOOST": Register(0x01, 0x0007),
    "TRIM0": Register(0x02, 0x001F, signed_bits=5),
    "TRIM1": Register(0x03, 0x001F, signed_bits=5),
    "TRIM2": Register(0x04, 0x001F, signed_bits=5),
    "TRIM3": Register(0x05, 0x001F, signed_bits=5),
    "GAINS": Register(0x06, 0x00FF),
    "ROTATOR": Register(0x07, 0x00FF),
    "STATUS": Register(0x08, 0x0000),
    "FREQUENCY": Register(0x09, 0x0000),
    "ERRORS_LOW": Register(0x0A, 0x0000),
    "ERRORS_HIGH": Register(0x0B, 0x0000),
    "BITS_LOW": Register(0x0C, 0x0000),
    "BITS_HIGH": Register(0x0D, 0x0000),
    "RESET_TIME": Register(0x0E, 0xFFFF),
    "CALIBRATE_TIME": Register(0x0F, 0xFFFF),
    "ACQUIRE_TIME": Register(0x10, 0xFFFF),
    "CHECK_TIME": Register(0x11, 0xFFFF),
    "CHECK_WORDS": Register(0x12, 0xFFFF),
}

# CONTROL bits
START = 1 << 0
HOLD = 1 << 1
PRBS31 = 1 << 2
LOOPBACK = 1 << 3
SNAPSHOT = 1 << 4
CLEAR_COUNTERS = 1 << 5
CLEAR_ERROR = 1 << 6

STATES = {0: "RESET", 1: "CALIBRATE", 2: "ACQUIRE", 3: "CHECK", 4: "READY", 5: "FAIL"}
STATUS_CODES = {0: "RUNNING", 1: "DONE", 2: "CALIBRATE_TIMEOUT", 3: "ACQUIRE_TIMEOUT",
                4: "CHECK_TIMEOUT", 5: "NO_SIGNAL", 6: "LOST_LOCK"}


def encode(name, value):
    """Address and 16-bit word of a write, or RegisterError for one the map refuses."""
    if name not in REGISTERS:
        raise RegisterError(f"no register named {name!r}")
    register = REGISTERS[name]
    if register.writable == 0:
        raise RegisterError(f"register {name} is read-only")
    if isinstance(value, bool) or not isinstance(value, int):
        raise RegisterError(f"register {name} takes an integer, not {value!r}")
    if register.signed_bits:
        low = -(1 << (register.signed_bits - 1))
        high = (1 << (register.signed_bits - 1)) - 1
        if not low <= value <= high:
            raise RegisterError(f"register {name} holds {low} to {high}, not {value}")
        value &= (1 << register.signed_bits) - 1
    elif value < 0 or value & ~register.writable:
        raise RegisterError(
            f"register {name} takes bits {register.writable:#06x} only, not {value:#x}"
        )
    return register.address, value


def decode_trim(word):
    """Signed value of a 5-bit two's-complement trim code."""
    word &= 0x1F
    return word - 32 if word & 0x10 else word


def decode_status(word):
    """Fields of the STATUS register."""
    return {
        "state": STATES.get(word & 0x7, f"unknown {word & 0x7}"),
        "status": STATUS_CODES.get((word >> 3) & 0x7, f"unknown {(word >> 3) & 0x7}"),
        "cdr_locked": bool(word & (1 << 6)),
        "prbs_locked": bool(word & (1 << 7)),
        "range_flags": (word >> 8) & 0xF,
        "refused": bool(word & (1 << 12)),
        "register_error": bool(word & (1 << 13)),
        "no_signal": bool(word & (1 << 14)),
        "lock_lost": bool(word & (1 << 15)),
    }


class RegisterPort:
    """Writes and reads through the top's register port, on CLK125."""

    def __init__(self, dut):
        self.dut = dut

    async def idle(self):
        from cocotb.triggers import FallingEdge
        await FallingEdge(self.dut.CLK125)
        self.dut.REG_WRITE.value = 0

    async def write_raw(self, address, word):
        """Put one write on the port as it comes; True when the RTL accepted it."""
        from cocotb.triggers import FallingEdge, RisingEdge
        dut = self.dut
        await FallingEdge(dut.CLK125)
        dut.REG_ADDR.value = address
        dut.REG_WDATA.value = word
        dut.REG_WRITE.value = 1
        await RisingEdge(dut.CLK125)
        await FallingEdge(dut.CLK125)
        dut.REG_WRITE.value = 0
        return not int(dut.REG_ERROR.value)

    async def write(self, name, value):
        address, word = encode(name, value)
        if not await self.write_raw(address, word):
            raise RegisterError(f"the RTL refused {word:#06x} at {name} ({address:#04x})")

    async def read_raw(self, address):
        from cocotb.triggers import FallingEdge, RisingEdge
        dut = self.dut
        await FallingEdge(dut.CLK125)
        dut.REG_ADDR.value = address
        await RisingEdge(dut.CLK125)
        await FallingEdge(dut.CLK125)
        value = dut.REG_RDATA.value
        if not value.is_resolvable:
            raise RegisterError(f"register at {address:#04x} reads {value}")
        return value.to_unsigned()

    async def read(self, name):
        if name not in REGISTERS:
            raise RegisterError(f"no register named {name!r}")
        return await self.read_raw(REGISTERS[name].address)

    async def counters(self):
        """Errors and bits of the PRBS checker, taken together."""
        control = await self.read("CONTROL")
        await self.write("CONTROL", control | SNAPSHOT)
        words = [await self.read(name)
                 for name in ("ERRORS_LOW", "ERRORS_HIGH", "BITS_LOW", "BITS_HIGH")]
        return words[0] | words[1] << 16, words[2] | words[3] << 16
