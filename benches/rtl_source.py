import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/tx_prbs.sv", ROOT / "rtl/tx_gearbox.sv", ROOT / "tb/tb_word_order.sv"]
RUNS = ROOT / "build/rtl"

PATTERNS = {"prbs7": (0, 7), "prbs15": (1, 15)}

# The second seed is the PRBS15 state 16384 bits after the first, so the two
# aggressors run half a period apart and never repeat each other in a lane run.
AGGRESSOR_SEEDS = (0x0001, 0x4080)


class RtlError(RuntimeError):
    pass


def _check_seed(seed, length):
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed < (1 << length):
        raise ValueError(f"seed {seed:#x} is outside 1..{(1 << length) - 1:#x}")


def _check_count(count):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count must be a positive integer, got {count!r}")


def victim_bytes(count, pattern="prbs7", seed=None):
    """Bytes d[7:0] of successive ck312 periods from the generator and gearbox in Icarus."""
    _check_count(count)
    if pattern not in PATTERNS:
        raise ValueError(f"unknown pattern {pattern!r}")
    select, length = PATTERNS[pattern]
    if seed is None:
        seed = (1 << length) - 1
    _check_seed(seed, length)

    # COMPILE
    folder = RUNS / f"{pattern}_{seed:04x}_{count}_{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_word_order.vvp"
    output = folder / "bytes.txt"
    if output.exists():
        output.unlink()
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RtlError(f"iverilog failed:\n{compiled.stderr}")

    # SIMULATE
    ran = subprocess.run(["vvp", "-n", str(image), f"+count={count}", f"+pattern={select}",
                          f"+seed={seed:x}", f"+out={output}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise RtlError(f"vvp failed in {folder}:\n{ran.stdout}{ran.stderr}")

    # READ
    if not output.exists():
        raise RtlError(f"no output from vvp in {folder}")
    lines = output.read_text().split()
    if len(lines) < count:
        raise RtlError(f"{output} holds {len(lines)} bytes, {count} asked for")
    try:
        values = [int(line, 16) for line in lines[:count]]
    except ValueError as error:
        raise RtlError(f"unreadable byte in {output}: {error}") from None
    if any(not 0 <= value < 256 for value in values):
        raise RtlError(f"value out of byte range in {output}")
    return values


def serial_bits(byte_values):
    """Bits in line order, d[0] of each byte first."""
    bits = []
    for value in byte_values:
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 256:
            raise ValueError(f"not a byte: {value!r}")
        bits.extend((value >> k) & 1 for k in range(8))
    return bits


def aggressor_bits(seed, count):
    """PRBS15 line bits of an aggressor lane from the same generator and gearbox."""
    _check_count(count)
    return serial_bits(victim_bytes(-(-count // 8), "prbs15", seed))[:count]
