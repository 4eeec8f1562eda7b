import math
import re
from dataclasses import dataclass
from pathlib import Path

from lanedriver import dport

# Skew either way between the launch flip-flops' clock pin and the logic's wclk port
PORT_SKEW = 20e-12

WORD_CLOCK = "wclk"
WORD_PORTS = tuple(f"d[{bit}]" for bit in range(dport.BITS))
EXCEPTIONS = ("set_false_path", "set_multicycle_path", "set_max_delay", "set_min_delay", "set_disable_timing")
TOLERANCE_PS = 1e-6


class ConstraintError(Exception):
    pass


@dataclass
class WordWindow:
    max_ps: float             # output delay on d for the setup check
    min_ps: float             # and for the hold check


def required_window():
    """Output delays on d that keep it valid at the flip-flops over the d_port bench's window, in ps."""
    return WordWindow((dport.SETUP + PORT_SKEW) * 1e12, -(dport.HOLD + PORT_SKEW) * 1e12)


# TCL WORDS

def commands(text, where="sdc"):
    """(line, words) of every command; a braced, bracketed or quoted word stays whole."""
    result, words, word = [], [], ""
    closers, quoted, comment = [], False, False
    line = start = 1
    index = 0
    while index < len(text):
        char = text[index]
        index += 1
        if char == "\\" and text[index:index + 1] == "\n":
            index += 1
            line += 1
            char = " "
        elif char == "\n":
            line += 1
        if comment:
            comment = char != "\n"
            continue
        if not (closers or quoted or words or word):
            start = line
        if char == "\\" and index < len(text):
            word += char + text[index]
            index += 1
            continue

        # Brackets inside braces are plain characters, as in Tcl
        if closers or quoted:
            word += char
            if quoted:
                quoted = char != '"'
            elif char == closers[-1]:
                closers.pop()
            elif char == "{" or (char == "[" and closers[-1] == "]"):
                closers.append("}" if char == "{" else "]")
            elif char == "}" or (char == "]" and closers[-1] == "]"):
                raise ConstraintError(f"{where}:{line}: {char!r} closes a {closers[-1]!r} group")
            continue

        if char in " \t\r\n;":
            if word:
                words.append(word)
                word = ""
            if char in "\n;" and words:
                result.append((start, words))
                words = []
            continue
        if char == "#" and not words and not word:
            comment = True
            continue
        if char in "}]":
            raise ConstraintError(f"{where}:{line}: unbalanced {char!r}")
        word += char
        if char in "{[":
            closers.append("}" if char == "{" else "]")
        elif char == '"' and word == '"':
            quoted = True

    if closers or quoted:
        raise ConstraintError(f"{where}:{start}: unbalanced {'quote' if quoted else closers[-1]!r}")
    if word:
        words.append(word)
    if words:
        result.append((start, words))
    return result


def _bare(word):
    if word[:1] + word[-1:] in ("{}", '""'):
        return word[1:-1]
    return word


def _number(word):
    try:
        value = float(_bare(word))
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _clock(word):
    match = re.fullmatch(r"\[\s*get_clocks\s+(\S+)\s*\]", word)
    return _bare(match[1] if match else word)


def _matches(pattern, name):
    pattern = pattern.replace("\\", "")
    regex = "".join(".*" if c == "*" else "." if c == "?" else re.escape(c) for c in pattern)
    return re.fullmatch(regex, name) is not None


def _ports(word, variables, where):
    """Port name patterns of an object word, or None when it names no ports."""
    if word.startswith("$"):
        name = _bare(word[1:])
        if name not in variables:
            raise ConstraintError(f"{where}: variable {name} is not set")
        return _ports(variables[name], variables, where)
    match = re.fullmatch(r"\[\s*(get_ports|all_outputs)\b(.*)\]", word, re.S)
    if not match:
        return None
    if match[1] == "all_outputs":
        return ["*"]
    patterns = []
    for _, arguments in commands(match[2], where):
        for argument in arguments:
            if argument.startswith("-"):
                raise ConstraintError(f"{where}: get_ports {argument} is not read by this check")
            patterns += _bare(argument).split()
    return patterns


def _word_ports(patterns):
    return [port for port in WORD_PORTS if any(_matches(pattern, port) for pattern in patterns)]


# CHECK

def read_word_delays(path):
    """Output delays on every bit of d from an SDC file, {"max": {port: ps}, "min": {port: ps}}."""
    path = Path(path)
    if not path.is_file():
        raise ConstraintError(f"{path}: missing")
    variables, period = {}, None
    delays = {"max": {}, "min": {}}
    for line, words in commands(path.read_text(errors="replace"), str(path)):
        where = f"{path}:{line}"
        name = words[0]

        if name == "set" and len(words) == 3:
            variables[_bare(words[1])] = words[2]

        elif name == "create_clock":
            options = dict(zip(words[1:-1], words[2:]))
            clock = _bare(options.get("-name", ""))
            if clock == WORD_CLOCK or (not clock and _ports(words[-1], variables, where) == [WORD_CLOCK]):
                period = _number(options.get("-period", ""))
                if period is None:
                    raise ConstraintError(f"{where}: no period for {WORD_CLOCK}")

        elif name in EXCEPTIONS:
            for word in words[1:]:
                named = _word_ports(_ports(word, variables, where) or [])
                if named:
                    raise ConstraintError(f"{where}: {name} on {named[0]} takes d out of the word port's window")

        elif name == "set_output_delay":
            clock, edges, options, positional = None, [], [], []
            rest = iter(words[1:])
            for word in rest:
                if word == "-clock":
                    clock = _clock(next(rest, ""))
                elif word in ("-max", "-min"):
                    edges.append(word[1:])
                elif word.startswith("-") and _number(word) is None:
                    options.append(word)
                else:
                    positional.append(word)
            if len(positional) != 2:
                raise ConstraintError(f"{where}: set_output_delay needs a delay and the ports, got {' '.join(words[1:])!r}")
            value = _number(positional[0])
            if value is None:
                raise ConstraintError(f"{where}: output delay {positional[0]!r} is not a number")
            patterns = _ports(positional[1], variables, where)
            if patterns is None:
                raise ConstraintError(f"{where}: cannot tell which ports {positional[1]!r} names")
            ports = _word_ports(patterns)
            if not ports:
                continue
            if options:
                raise ConstraintError(f"{where}: {options[0]} on d is not read by this check")
            if clock != WORD_CLOCK:
                raise ConstraintError(f"{where}: d is constrained against {clock or 'no clock'}, not {WORD_CLOCK}")
            for edge in edges or ["max", "min"]:
                for port in ports:
                    if port in delays[edge]:
                        raise ConstraintError(f"{where}: a second -{edge} output delay on {port}")
                    delays[edge][port] = value

    # The SDC's time unit is taken as ps, which the word clock's period confirms
    if period is None:
        raise ConstraintError(f"{path}: no clock {WORD_CLOCK}")
    if abs(period - dport.WORD_PERIOD * 1e12) > TOLERANCE_PS:
        raise ConstraintError(f"{path}: {WORD_CLOCK} period is {period:g}, not the word period of "
                              f"{dport.WORD_PERIOD * 1e12:g} ps")
    for edge in ("max", "min"):
        missing = [port for port in WORD_PORTS if port not in delays[edge]]
        if missing:
            raise ConstraintError(f"{path}: no -{edge} output delay on {missing[0]}")
    return delays


def check_word_window(path):
    """Output delays on d, which must be exactly those of the d_port bench's window."""
    delays = read_word_delays(path)
    need = required_window()
    reasons = {"max": f"{dport.SETUP * 1e12:g} ps of setup and {PORT_SKEW * 1e12:g} ps of skew",
               "min": f"{dport.HOLD * 1e12:g} ps of hold and {PORT_SKEW * 1e12:g} ps of skew"}
    for edge, wanted in (("max", need.max_ps), ("min", need.min_ps)):
        wrong = {port: value for port, value in delays[edge].items() if abs(value - wanted) > TOLERANCE_PS}
        if not wrong:
            continue
        # A smaller -max or a larger -min is a looser check, which is the one to name
        pick = min if edge == "max" else max
        port = pick(wrong, key=wrong.get)
        value = wrong[port]
        looser = value < wanted if edge == "max" else value > wanted
        raise ConstraintError(
            f"{path}: -{edge} output delay on {port} is {value:g} ps, {'looser' if looser else 'tighter'} than "
            f"the word port's window, which needs {wanted:g} ps ({reasons[edge]})")
    return WordWindow(need.max_ps, need.min_ps)
