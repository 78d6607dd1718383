"""Co-simulated controller run."""

import argparse
import re
import sys
from pathlib import Path

from measure import pattern, wave
from measure.pattern import Cycle, compute, compute2

BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECK = BENCHES / "cosim.sp"
COMMANDS = BENCHES / "ctrl" / "cosim_commands.svh"
STATES = BENCHES / "ctrl" / "cosim_states.inc"
OPCODES = {"idle": 0, "write": 1, "read": 2, "compute": 3}
CAPTURE = re.compile(r"^cosim capture cycle (-?\d+) (macv|q|error) (\S+)\s*$")
END = re.compile(r"^cosim end cycle (\d+)\s*$")

# 2-bit weights of pair 5, channel 0 first
PAIR_WEIGHTS = (3, 3, 3, 3, 3, 3, 3, 2)


class CosimError(RuntimeError):
    pass


def pack(values):
    """2-bit values of the eight channels as one word, channel c on bits 2c and 2c+1."""
    return sum((value & 3) << (2 * channel) for channel, value in enumerate(values))


def write2(row, weights):
    """A 2-bit write of the pair that holds row."""
    return Cycle("write", row, pack(weights), wb2=True)


def read2(row):
    """A 2-bit read of the pair that holds row."""
    return Cycle("read", row, wb2=True)


def sequence():
    """Every clocked command of the run: write, compute and read in turn, with a read, compute, read run,
    then a 2-bit write, compute and read of pair 5, a refused 1-bit compute of its odd row, a 1-bit
    compute of its even row and a 2-bit compute with addr0 high. The controller takes a 2-bit write or
    read over two cycles, so each is presented again in the cycle after it, while cmd_ready is low."""
    return [
        Cycle("idle"),
        Cycle("write", 0, 0xFF),
        compute(0, [3] * 8),
        Cycle("write", 1, 0x5A),
        compute(1, [3, 1, 2, 3, 0, 1, 2, 3]),
        Cycle("read", 0),
        compute(0, [1, 2, 3, 0, 3, 2, 1, 0]),
        Cycle("read", 1),
        Cycle("write", 6, 0x3C),
        compute(6, [2, 3, 1, 3, 3, 1, 3, 2]),
        Cycle("read", 6),
        compute(1, [0] * 8),
        write2(10, PAIR_WEIGHTS),
        write2(10, PAIR_WEIGHTS),
        compute2(10, [3] * 8),
        read2(10),
        read2(10),
        compute(11, [3] * 8),
        compute(10, [1, 2, 3, 0, 3, 2, 1, 3]),
        compute2(11, [2, 1, 3, 0, 3, 2, 1, 3]),
        Cycle("idle"),
    ]


def stored_rows(cycle):
    """{row: stored byte} of a write: a 2-bit write stores bit 0 in the even row and the complement
    of bit 1 in the odd row."""
    if not cycle.wb2:
        return {cycle.row: cycle.data}
    even, odd = pattern.pair_rows([(cycle.data >> (2 * channel)) & 3 for channel in range(pattern.CHANNELS)])
    return {cycle.row & ~1: even, cycle.row | 1: odd}


def taken(cycles):
    """Whether the controller takes each command: never in the cycle after a 2-bit write or read."""
    result, busy = [], False
    for cycle in cycles:
        accepted = cycle.mode != "idle" and not busy
        result.append(accepted)
        busy = accepted and cycle.wb2 and cycle.mode in ("write", "read")
    return result


def start_weights(cycles):
    """Row contents at the start: a row that is written holds the complement of its first data."""
    weights = list(pattern.WEIGHTS)
    for cycle in reversed(cycles):
        if cycle.mode == "write":
            for row, value in stored_rows(cycle).items():
                weights[row] = value ^ 0xFF
    return weights


def expected(cycles):
    """{capture cycle: ("macv", "q" or "error", value)} for every compute and read that the controller
    takes, with the writes applied in order. A 2-bit read is captured one cycle later than a 1-bit one.
    A read or compute in the other mode than the last write of its pair's odd row gives an error
    instead: a 2-bit write sets that row's flag, and only a 1-bit write of the odd row clears it."""
    weights = start_weights(cycles)
    odd_two_bit = [False] * (pattern.ROWS // 2)
    results = {}
    for index, (cycle, accepted) in enumerate(zip(cycles, taken(cycles))):
        if not accepted:
            continue
        pair = cycle.row // 2
        if cycle.mode == "write":
            for row, value in stored_rows(cycle).items():
                weights[row] = value
            if cycle.wb2 or cycle.row % 2:
                odd_two_bit[pair] = cycle.wb2
        elif cycle.wb2 != odd_two_bit[pair] and (cycle.wb2 or cycle.row % 2):
            results[index] = ("error", 1)
        elif cycle.mode == "compute":
            results[index] = ("macv", cycle.expected_macv(weights))
        elif cycle.mode == "read" and cycle.wb2:
            even, odd = weights[cycle.row & ~1], weights[cycle.row | 1] ^ 0xFF
            results[index + 1] = ("q", sum((((even >> channel) & 1) | (((odd >> channel) & 1) << 1)) << (2 * channel)
                                           for channel in range(pattern.CHANNELS)))
        elif cycle.mode == "read":
            results[index] = ("q", weights[cycle.row])
    return results


def command_word(cycle):
    """The wrapper's 40-bit command: valid, op, wb2, addr, data, x (channel c on bits 2c and 2c+1)."""
    inputs = pack(cycle.inputs) if cycle.mode == "compute" else 0
    valid = cycle.mode != "idle"
    data = cycle.data if cycle.mode == "write" else 0
    row = cycle.row if valid else 0
    wb2 = int(cycle.wb2 and valid)
    return (valid << 39) | (OPCODES[cycle.mode] << 37) | (wb2 << 36) | (row << 32) | (data << 16) | inputs


def commands_text(cycles):
    lines = [
        "// Cosim command list",
        "// Generated by measure/cosim.py (python3 -m measure.cosim stimulus); do not edit by hand.",
        "",
        f"localparam int COMMANDS = {len(cycles)};",
        "",
        "function automatic logic [39:0] command(input int index);",
        "    case (index)",
    ]
    for index, (cycle, accepted) in enumerate(zip(cycles, taken(cycles))):
        label = cycle.mode if cycle.mode == "idle" else f"{cycle.mode} {'pair' if cycle.wb2 else 'row'} " \
            f"{cycle.row // 2 if cycle.wb2 else cycle.row}"
        if not accepted and cycle.mode != "idle":
            label += ", held"
        lines.append(f"        {index}: command = 40'h{command_word(cycle):010x};  // {label}")
    lines += [
        "        default: command = '0;",
        "    endcase",
        "endfunction",
    ]
    return "\n".join(lines) + "\n"


def states_text(cycles):
    lines = [
        "* cosim bench start states",
        "* Generated by measure/cosim.py (python3 -m measure.cosim stimulus); do not edit by hand.",
        "* A weight of 1 is stored as q = 0.",
    ]
    weights = start_weights(cycles)
    for row in range(pattern.ROWS):
        for channel in range(pattern.CHANNELS):
            node = f"xdut.xch{channel}.xd{row // 2}.x{row % 2}"
            q, qb = ("0", "{vdd}") if (weights[row] >> channel) & 1 else ("{vdd}", "0")
            lines.append(f".ic v({node}.q)={q} v({node}.qb)={qb}")
    lines.append(".ic v(xdut.wm)=0 v(xdut.rm)=0 v(xdut.cm)=0 v(xdut.bm)=0")
    return "\n".join(lines) + "\n"


def parse(text):
    """Captures {(cycle, "macv", "q" or "error"): value, None if unknown} and the last cycle that the
    wrapper reached."""
    captures, end = {}, None
    for line in text.splitlines():
        if match := CAPTURE.match(line.strip()):
            key, value = (int(match[1]), match[2]), match[3]
            if key in captures:
                raise CosimError(f"cycle {key[0]} was captured twice as {key[1]}")
            captures[key] = int(value) if value.isdigit() else None
        elif match := END.match(line.strip()):
            end = int(match[1])
    return captures, end


def judge(captures, end, cycles):
    """wrong_macv, wrong_reads and wrong_errors: a missing, unknown, wrong or extra capture counts as one."""
    if end is None:
        raise CosimError("the wrapper never reported its last cycle, so the co-simulation did not run through")
    if end != len(cycles) - 1:
        raise CosimError(f"the wrapper ended at cycle {end}, not at cycle {len(cycles) - 1}")
    wanted = {(index, kind): value for index, (kind, value) in expected(cycles).items()}
    wrong = {"macv": 0, "q": 0, "error": 0}
    for (index, kind), value in wanted.items():
        seen = captures.get((index, kind), "nothing")
        if seen != value:
            wrong[kind] += 1
            print(f"cycle {index}: {kind} expected {value}, captured {seen}")
    for index, kind in sorted(captures.keys() - wanted.keys()):
        wrong[kind] += 1
        print(f"cycle {index}: {kind} captured with no {kind} command")
    return {"wrong_macv": wrong["macv"], "wrong_reads": wrong["q"], "wrong_errors": wrong["error"]}


def post():
    log = wave.run_dir() / "run.log"
    if not log.exists():
        raise CosimError(f"{log} is missing")
    print(f"reading {log}")
    captures, end = parse(log.read_text(errors="replace"))
    print(f"{len(captures)} captures up to cycle {end}")
    for name, value in judge(captures, end, sequence()).items():
        print(f"{name} = {value}")


def stimulus(check):
    status = 0
    for path, text in ((COMMANDS, commands_text(sequence())), (STATES, states_text(sequence()))):
        if not check:
            path.write_text(text)
            print(f"wrote {path}")
        elif not path.exists() or path.read_text() != text:
            print(f"error: {path} is not the generator's output; run python3 -m measure.cosim stimulus", file=sys.stderr)
            status = 1
        else:
            print(f"{path.name} is current")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the cosim bench, or its generated files.")
    parser.add_argument("action", nargs="?", default="post", choices=["post", "stimulus"])
    parser.add_argument("--check", action="store_true", help="with stimulus, fail if a committed file differs")
    arguments = parser.parse_args(argv)
    if arguments.action == "stimulus":
        return stimulus(arguments.check)
    try:
        post()
    except (CosimError, wave.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
