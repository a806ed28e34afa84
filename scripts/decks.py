"""Deck building and ngspice runs shared by the lane and the block measurements."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from merge_fingers import lines_of

ROOT = Path(__file__).resolve().parent.parent
PARENTS = ["ip/slicer.sp", "ip/demux14.sp", "ip/pam4rx_front.sp", "ip/pam4rx_afe.sp"]
SLICERS = ("hi", "mid", "lo")
LATCHES = [(slicer, phase) for slicer in SLICERS for phase in ("e", "o")]
TRIM_BITS = 6
THR_BITS = 8

# bench clock and reset
CLOCK_DELAY = 0.15e-9          # first rising edge of ckp after symbol 0 leaves the transmitter; centred at typical by the model's margin scan
CLOCK_EDGE = 40e-12
CLOCK_PERIOD = 1e-9
RESET_RELEASE = 2.0e-9

# CPU seconds of every ngspice run so far, by run name
CPU = {}

# Energy groups by instance. None is metered further down, or for the pads, termination and CTLE
# not at all. The ground pins are metered rather than vdd because the threshold DACs sink their
# current out of the preamp outputs, and at vdd it would be booked to the preamps.
GROUND = "vss"
DEMULTIPLEXERS = [f"xdmx_{stream}" for stream in ("em", "el", "om", "ol")]
METERED = {
    "pam4rx_afe": {"xfront": None, "xdiv": "divider"} | {name: "decoders_demultiplexers" for name in DEMULTIPLEXERS},
    "pam4rx_front": {"xbias": "bias", "xclk": "clock_buffers", "xdec_e": "decoders_demultiplexers",
                     "xdec_o": "decoders_demultiplexers"} | {f"xslice_{slicer}": None for slicer in SLICERS}
                    | {name: None for name in ("xpadp", "xpadn", "xterm", "xctle")},
    "slicer": {"xpre": "preamps", "xthr": "dacs", "xsae": "latches", "xsre": "latches", "xsao": "latches",
               "xsro": "latches"},
}
ENERGY_GROUPS = ("preamps", "latches", "dacs", "bias", "clock_buffers", "decoders_demultiplexers", "divider")
METERED_SLICER = "slicer_metered"
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
TROUBLE = re.compile(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted")


def program():
    return Path(sys.argv[0]).stem or "decks"


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vcm = float(os.environ["SIGNOFF_VCM"])
            self.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"{program()}: {missing} is not set; run this bench through signoff")
        except ValueError as garbled:
            raise SystemExit(f"{program()}: a SIGNOFF_ variable is not a number ({garbled})")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{program()}: {path} does not exist")


def bits(value, count):
    """Two's complement bits of value, bit 0 first."""
    low, high = -(1 << (count - 1)), (1 << (count - 1)) - 1
    if not low <= value <= high:
        raise ValueError(f"code {value} does not fit {count} bits")
    return [(value >> index) & 1 for index in range(count)]


def code_sources(corner, trims, thresholds, obs=(0, 0)):
    lines = []
    for (slicer, phase), code in zip(LATCHES, trims):
        for index, bit in enumerate(bits(code, TRIM_BITS)):
            lines.append(f"vtrim_{slicer}_{phase}{index} trim_{slicer}_{phase}{index} 0 dc {bit * corner.vdd}")
    for slicer, code in zip(SLICERS, thresholds):
        for index, bit in enumerate(bits(code, THR_BITS)):
            lines.append(f"vthr_{slicer}{index} thr_{slicer}{index} 0 dc {bit * corner.vdd}")
    lines += [f"vobs{index} obs{index} 0 dc {bit * corner.vdd}" for index, bit in enumerate(obs)]
    return lines


def clock_sources(clock_delay=CLOCK_DELAY):
    """The 1 GHz bench clock, ckp and ckn through 50 ohm; ckp's first rising edge is centred on clock_delay."""
    half = CLOCK_PERIOD / 2
    start = clock_delay - CLOCK_EDGE / 2
    return [
        f"vckp ckp_source 0 pulse(0 {{vdd}} {start} {CLOCK_EDGE} {CLOCK_EDGE} {half - CLOCK_EDGE} {CLOCK_PERIOD})",
        f"vckn ckn_source 0 pulse({{vdd}} 0 {start} {CLOCK_EDGE} {CLOCK_EDGE} {half - CLOCK_EDGE} {CLOCK_PERIOD})",
        "rckp ckp_source ckp 50",
        "rckn ckn_source ckn 50",
    ]


def receiver(corner, whole, clock_delay=CLOCK_DELAY):
    """The receiver, its supply, reference, reset and the 1 GHz bench clock.

    The whole receiver is instance xafe; the front end alone, which the calibration runs use,
    is instance xfront with its four Gray streams loaded as the demultiplexer loads them."""
    codes = [f"trim_{slicer}_{phase}{index}" for slicer, phase in LATCHES for index in range(TRIM_BITS)]
    codes += [f"thr_{slicer}{index}" for slicer in SLICERS for index in range(THR_BITS)]
    codes += ["obs0", "obs1"]
    lines = ["vdd vdd 0 {vdd}", "iref vdd iref 20u", *clock_sources(clock_delay)]
    if not whole:
        streams = ["msb_e", "lsb_e", "msb_o", "lsb_o"]
        return lines + [
            "xfront padp padn ckp ckn iref " + " ".join(codes + streams) + " ck0 ck180 vdd 0 pam4rx_front",
            "* stream loads, estimate of two flip-flop inputs and wiring",
            *[f"c{stream} {stream} 0 6f" for stream in streams],
        ]
    outputs = [f"data{index}" for index in range(16)]
    return lines + [
        *reset_source(),
        "xafe padp padn ckp ckn rst iref " + " ".join(codes + outputs) + " ck250 ck125 vdd 0 pam4rx_afe",
        "* output loads, estimate of the logic's inputs and wiring",
        *[f"c{output} {output} 0 5f" for output in outputs],
        "cck250 ck250 0 5f",
        "cck125 ck125 0 10f",
    ]


def reset_source():
    return [f"vrst rst_source 0 pwl(0 {{vdd}} {RESET_RELEASE} {{vdd}} {RESET_RELEASE + CLOCK_EDGE} 0)",
            "rrst rst_source rst 1k"]


def front_end():
    """Pads, termination and CTLE loaded by the three preamps, with the supply and the bias."""
    lines = [
        "vdd vdd 0 {vdd}",
        "xpadp padp vdd 0 rx_pad",
        "xpadn padn vdd 0 rx_pad",
        "xterm padp padn 0 rx_term",
        "xctle padp padn prep pren 0 ctle",
        "cprep prep 0 10f $ wire-load estimate, CTLE to three preamps",
        "cpren pren 0 10f $ wire-load estimate",
        "iref vdd iref 20u",
        "xbias iref ipre_hi ipre_mid ipre_lo idac_hi idac_mid idac_lo vdd 0 bias",
    ]
    for slicer in SLICERS:
        lines += [f"xpre_{slicer} prep pren outp_{slicer} outn_{slicer} ipre_{slicer} vdd 0 preamp",
                  f"coutp_{slicer} outp_{slicer} 0 16f $ wire-load estimate with latch and DAC inputs",
                  f"coutn_{slicer} outn_{slicer} 0 16f $ wire-load estimate with latch and DAC inputs"]
    return lines


def clock_load(common_mode, differential=10e-3):
    """clk_buf loaded as in the receiver: three latches with their SR latches on each rail and the
    divider, whose outputs carry estimates of their flip-flop clock inputs. The latches see a
    small differential input at common_mode, clear of their trip point; rst is the caller's."""
    lines = ["xclk ckp ckn ck0 ck180 vdd 0 clk_buf",
             f"vlp lp 0 dc {common_mode + differential / 2}",
             f"vln ln 0 dc {common_mode - differential / 2}"]
    for slicer, phase in LATCHES:
        name = f"{slicer}_{phase}"
        rail = "ck0" if phase == "e" else "ck180"
        lines += [f"xsa_{name} lp ln {rail} p_{name} n_{name} 0 0 0 0 0 0 vdd 0 sa_latch",
                  f"xsr_{name} n_{name} p_{name} q_{name} qb_{name} vdd 0 sr_latch",
                  f"cq_{name} q_{name} 0 3f $ wire-load estimate, decoder input and route"]
    lines.append("xdiv ck0 ck180 rst ck500e ck500eb ck500o ck500ob ck250 ck250b ck125 vdd 0 divider")
    # two first-stage or align flip-flops on each ck500 pin and four on each ck500b pin, sixteen
    # output flip-flops on ck250 and eight hold flip-flops on ck250b, 1.5 fF each plus the route
    for pin, flops in (("ck500e", 2), ("ck500eb", 4), ("ck500o", 2), ("ck500ob", 4), ("ck250", 16), ("ck250b", 8)):
        lines.append(f"c{pin} {pin} 0 {1.5 * flops + 10:g}f $ wire-load estimate, {flops} flip-flop clocks and route")
    lines.append("cck125 ck125 0 10f $ wire-load estimate, the logic's clock root")
    return lines


def node(whole, name):
    """Path of a net of the front end in either deck; the front end's own ports sit one level up."""
    if name in ("ck0", "ck180"):
        return f"v(xafe.{name})" if whole else f"v({name})"
    return f"v(xafe.xfront.{name})" if whole else f"v(xfront.{name})"


def defined(path):
    """Names of the subcircuits that a netlist defines."""
    return {match.group(1).lower() for match in SUBCKT.finditer(Path(path).read_text(errors="replace"))}


def deck(corner, title, body, control, metered=False):
    # A drawn parent comes extracted in the netlist, and its schematic must not follow it.
    drawn = defined(corner.netlist)
    parents = [name for name in PARENTS if not defined(ROOT / name) <= drawn]
    if metered:
        parents = [name for name in parents if name not in ("ip/pam4rx_front.sp", "ip/pam4rx_afe.sp")]
    includes = [f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    includes += [f'.include "{ROOT / name}"' for name in parents + ["bench/channel.sp"]]
    lines = [f"* {title}", *includes]
    if metered:
        lines += ["* receiver with a 0 V meter on the ground pin of each energy group", metered_receiver(corner)]
    lines += body
    if control is not None:
        lines += [".control", *control, ".endc"]
    return "\n".join(lines + [".end", ""])


# ground meters

def subcircuit(text, name):
    """Header and body lines of the one definition of name in text, continuations joined."""
    lines = lines_of(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of {name}, not one")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"\s*\.subckt\b", lines[end], re.IGNORECASE):
            raise ValueError(f"{name} holds a subcircuit definition")
        if re.match(r"\s*\.ends\b", lines[end], re.IGNORECASE):
            return lines[starts[0]], lines[starts[0] + 1:end]
    raise ValueError(f"{name} has no .ends")


def element(line):
    """Words of an element line, the index of its first node and one past its last; None for any other line."""
    words = line.split("$")[0].split()
    if not words or words[0][0] in "*.":
        return None
    letter = words[0][0].lower()
    if letter == "x":
        parameters = [index for index, word in enumerate(words) if "=" in word]
        end = (parameters[0] if parameters else len(words)) - 1
    elif letter in NODE_COUNTS:
        end = 1 + NODE_COUNTS[letter]
    else:
        raise ValueError(f"{words[0]}: no rule for the nodes of this kind of element")
    if end < 2 or end > len(words):
        raise ValueError(f"{words[0]}: too few words for its nodes")
    return words, 1, end


def net_groups(text, name, groups):
    """Group of each net of a schematic, or None for a net that several groups share."""
    _, body = subcircuit(text, name)
    touched = {}
    for line in body:
        parsed = element(line)
        if parsed is None:
            continue
        words, first, end = parsed
        for net in words[first:end]:
            touched.setdefault(net.lower(), set()).add(groups.get(words[0].lower()))
    return {net: found.pop() if len(found) == 1 else None for net, found in touched.items()}


def ground_groups(body, groups, known, supplies=("vdd", GROUND, "0")):
    """Group of every element on the ground net but the capacitors, by its instance name or else
    by the nets it touches. An extracted netlist is flat, but its nets keep the name of the
    instance they were drawn in (xpre_foldp), and an unnamed net takes the group of the devices
    on it. Capacitors keep the common ground, as their mean current over whole clock periods is nil."""
    devices = []
    for line in body:
        parsed = element(line)
        if parsed is not None and parsed[0][0][0].lower() != "c":
            words, first, end = parsed
            devices.append((words[0].lower(), [net.lower() for net in words[first:end]]))
    labels = {net: group for net, group in known.items() if group}
    blocked = {net for net, group in known.items() if group is None} | set(supplies)
    for _, nets in devices:
        for net in nets:
            for instance, group in groups.items():
                if group and net.startswith(f"{instance}_"):
                    labels.setdefault(net, group)

    def found(instance, nets):
        if instance in groups:
            return {groups[instance]} - {None}
        return {labels[net] for net in nets if net in labels and net not in blocked}

    # spread the groups over the unnamed nets
    changed = True
    while changed:
        changed = False
        for instance, nets in devices:
            group = found(instance, nets)
            if len(group) != 1:
                continue
            for net in nets:
                if net not in labels and net not in blocked:
                    labels[net] = next(iter(group))
                    changed = True

    assigned = {}
    for instance, nets in devices:
        # dummies with every pin on the ground carry nothing
        if GROUND not in nets or set(nets) == {GROUND} or groups.get(instance, "") is None:
            continue
        group = found(instance, nets)
        if len(group) != 1:
            raise ValueError(f"{instance} on {' '.join(nets)} belongs to {sorted(group) or 'no group'}")
        assigned[instance] = group.pop()
    missing = set(groups.values()) - set(assigned.values()) - {None}
    if missing:
        raise ValueError(f"no element of {', '.join(sorted(missing))} is on {GROUND}")
    return assigned


def meter_grounds(text, name, groups, known=None, rename=None, models=None):
    """Subcircuit name with the ground pin of each group's elements on a net of its own, joined
    to the ground through a 0 V source vmeter_<group>."""
    header, body = subcircuit(text, name)
    assigned = ground_groups(body, groups, known or {})
    words = header.split()
    words[1] = rename or name
    lines = [" ".join(words)]
    for line in body:
        parsed = element(line)
        if parsed is None:
            lines.append(line)
            continue
        words, first, end = parsed
        group = assigned.get(words[0].lower())
        if group:
            words[first:end] = [f"{GROUND}_{group}" if net.lower() == GROUND else net for net in words[first:end]]
        if models and words[0][0].lower() == "x":
            words[end] = models.get(words[end].lower(), words[end])
        lines.append(" ".join(words))
    lines += [f"vmeter_{group} {GROUND}_{group} {GROUND} 0" for group in dict.fromkeys(assigned.values())]
    return "\n".join(lines + [f".ends {rename or name}"])


def metered_receiver(corner):
    """pam4rx_afe and pam4rx_front with their blocks' ground pins metered, holding the slicer
    (the netlist's where it is drawn) metered the same way as slicer_metered."""
    schematic = (ROOT / "ip/slicer.sp").read_text()
    drawn = corner.netlist.read_text() if "slicer" in defined(corner.netlist) else schematic
    known = net_groups(schematic, "slicer", METERED["slicer"])
    return "\n".join([
        meter_grounds(drawn, "slicer", METERED["slicer"], known, rename=METERED_SLICER),
        meter_grounds((ROOT / "ip/pam4rx_front.sp").read_text(), "pam4rx_front", METERED["pam4rx_front"],
                      models={"slicer": METERED_SLICER}),
        meter_grounds((ROOT / "ip/pam4rx_afe.sp").read_text(), "pam4rx_afe", METERED["pam4rx_afe"]),
    ])


def meters():
    """The lane's meter currents by energy group, as ngspice names them."""
    paths = {"pam4rx_afe": ["xafe"], "pam4rx_front": ["xafe.xfront"],
             "slicer": [f"xafe.xfront.xslice_{slicer}" for slicer in SLICERS]}
    found = {group: [] for group in ENERGY_GROUPS}
    for name, groups in METERED.items():
        for group in dict.fromkeys(group for group in groups.values() if group):
            found[group] += [f"i(v.{path}.vmeter_{group})" for path in paths[name]]
    return found


class Starts:
    """Lets a bench's simulations start while the machine has an idle core, and a few at any time.

    A model or lane bench has up to fourteen simulations ready at once. Started together beside
    the other benches of a CI run they put two or more on every core, and each then took about a
    fifth more CPU time, so the rest wait here for a free core. busy() counts the tasks running
    or ready to run, this thread's own among them."""

    def __init__(self, fewest=2, cores=None, busy=None, poll=0.2):
        self.fewest = fewest
        self.cores = cores or len(os.sched_getaffinity(0))
        self.busy = busy or runnable_tasks
        self.poll = poll
        self.running = 0
        self.changed = threading.Condition()

    def take(self):
        with self.changed:
            while self.running >= self.fewest and self.busy() > self.cores:
                self.changed.wait(self.poll)
            self.running += 1

    def give(self):
        with self.changed:
            if self.running <= 0:
                raise RuntimeError("a simulation ended that never started")
            self.running -= 1
            self.changed.notify()


def runnable_tasks(path="/proc/loadavg"):
    """Tasks running or ready to run on the machine now, from the kernel's load line."""
    fields = Path(path).read_text().split()
    found = re.fullmatch(r"(\d+)/(\d+)", fields[3]) if len(fields) >= 5 else None
    if not found:
        raise RuntimeError(f"{path} holds no count of runnable tasks")
    return int(found.group(1))


STARTS = Starts()


def start(argv, folder, **streams):
    """An ngspice process, once STARTS lets it begin."""
    STARTS.take()
    try:
        return subprocess.Popen(argv, cwd=folder, **streams)
    except BaseException:
        STARTS.give()
        raise


def simulate(corner, name, text):
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as stream:
        process = start(["ngspice", "-b", path.name], corner.folder, stdout=stream, stderr=subprocess.STDOUT)
        returncode = reap(process, name)
    output = log.read_text(errors="replace")
    trouble = [line for line in output.splitlines() if TROUBLE.match(line)]
    if returncode or trouble:
        raise SystemExit(f"{program()}: ngspice failed in {name} ({trouble[:2] or 'exit ' + str(returncode)}); see {log}")
    return output


def reap(process, name):
    """Wait for an ngspice run and book its own CPU time, which os.times() would mix across threads."""
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        STARTS.give()
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU[name] = CPU.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    return process.returncode


class Session:
    """ngspice in pipe mode, for searches that choose their next step from the last result.

    Every command is followed by an echo of a numbered marker, and the reply is read up to it."""

    def __init__(self, corner, name, text):
        path = corner.folder / f"{name}.sp"
        path.write_text(text)
        self.log = open(corner.folder / f"{name}.log", "w")
        self.name = name
        self.count = 0
        self.process = start(["ngspice", "-p", path.name], corner.folder, text=True, bufsize=1,
                             stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def __call__(self, command):
        self.count += 1
        marker = f"@@{self.count}@@"
        try:
            self.process.stdin.write(f"{command}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail(f"ngspice ended before '{command}'")
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.fail(f"ngspice ended during '{command}'")
            self.log.write(line)
            if line.strip() == marker:
                break
            reply.append(line)
        trouble = [line.strip() for line in reply if TROUBLE.match(line)]
        if trouble:
            self.fail(f"'{command}' gave {trouble[0]}")
        return reply

    def value(self, expression):
        """A scalar printed by ngspice."""
        for line in self(f"print {expression}"):
            found = re.match(r"(?!ngspice \d+ ->).* = (\S+)\s*$", line)
            if found:
                try:
                    return float(found.group(1))
                except ValueError:
                    break
        self.fail(f"ngspice printed no number for {expression}")

    def close(self):
        if self.process.returncode is not None:
            return
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        reap(self.process, self.name)
        self.log.close()

    def fail(self, message):
        self.process.kill()
        reap(self.process, self.name)
        self.log.close()
        raise SystemExit(f"{program()}: {message} in {self.name}; see {self.log.name}")


def channel_and_transmitter(corner, sources):
    return [*sources, "rtxp txp padp_far 50", "rtxn txn padn_far 50", "xchannel padp_far padn_far padp padn channel"]


def transmitter(sources):
    """The transmitter's sources on the pads through its 50 ohm, with no channel between."""
    return [*sources, "rtxp txp padp 50", "rtxn txn padn 50"]


def rising_edges(t, v, level):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def children_seconds():
    usage = os.times()
    return usage.children_user + usage.children_system
