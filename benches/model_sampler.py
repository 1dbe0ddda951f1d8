import sys

# Sampler contexts for the model's offsets: each copy is a sampler between two taps of its own
# short line, with its neighbours and its slice's clock buffer, as in the sampler_offset bench.
# Even samplers compare a rising tap with the falling one after it (the high crossing), odd
# samplers a falling tap with the rising one after it (the low crossing).

TAP_N = "sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"
TAP_P = "sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62"
TAPS = ["drive1", "drive2", "tapa", "tapb", "tapc", "tapd", "tape", "tapf"]
PAIRS = {0: ("tapb", "tapc"), 1: ("tapd", "tapc")}
NEIGHBOURS = {0: (("tapb", "tapa"), ("tapd", "tapc")), 1: (("tapb", "tapc"), ("tapd", "tape"))}
HALVINGS = 9
BRACKET_PS = 720.0
BRACKET_BELOW_PS = 600.0


def context(name, parity):
    lines = [f"* SAMPLER {name}, parity {parity}",
             f"vlaunch_{name} launch_{name} 0 pwl(0 0 700p 0 780p {{vdd}})",
             f"rlaunch_{name} launch_{name} drive0_{name} 500"]
    previous = "drive0"
    for tap in TAPS:
        lines.append(f"xmn{tap}_{name} {tap}_{name} {previous}_{name} 0 0 {TAP_N}")
        lines.append(f"xmp{tap}_{name} {tap}_{name} {previous}_{name} vdd vdd {TAP_P}")
        if tap != "drive1":
            lines.append(f"cw{tap}_{name} {tap}_{name} 0 6.5f")
        previous = tap
    lines += [
        f"vstrobe_{name} strobesource_{name} 0 pwl(0 0 1.8n 0 1.88n {{vdd}} 2.8n {{vdd}} 2.88n 0)",
        f"rstrobe_{name} strobesource_{name} strobe_{name} 500",
        f"xmstrobe1n_{name} strobeb_{name} strobe_{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        f"xmstrobe1p_{name} strobeb_{name} strobe_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
        f"xmstrobe2n_{name} clk_{name} strobeb_{name} 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62",
        f"xmstrobe2p_{name} clk_{name} strobeb_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66",
        f"cwclk_{name} clk_{name} 0 38f",
    ]
    inp, inn = PAIRS[parity]
    before, after = NEIGHBOURS[parity]
    samplers = [("q", inp, inn), ("qbefore", *before), ("qafter", *after)]
    samplers += [(f"qclock{i}", "0", "vdd") for i in range(5)]
    for q, plus, minus in samplers:
        plus = plus if plus in ("0", "vdd") else f"{plus}_{name}"
        minus = minus if minus in ("0", "vdd") else f"{minus}_{name}"
        lines.append(f"x{q}_{name} {plus} {minus} clk_{name} {q}_{name} vdd 0 sampler")
        lines.append(f"cw{q}_{name} {q}_{name} 0 5f")
        lines.append(f"xl{q}_{name} {q}_{name} 0 0 vdd vdd l{q}_{name} sky130_fd_sc_hd__inv_1")
    lines.append(".ic " + " ".join(f"v({q}_{name})=0" for q, *_ in samplers))
    return lines


def control(names):
    """One transient to find each pair's crossing and buffer delay, then a bisection of every
    copy's strobe at once, each with its own source."""
    lines = [".control", "save v(vdd) " + " ".join(
        f"v(tapa_{n}) v(tapb_{n}) v(tapc_{n}) v(tapd_{n}) v(clk_{n}) v(q_{n})" for n, _ in names),
        "tran 5p 3.1n", "let vh = v(vdd)[0]/2"]
    lines += ["let vhigh = v(vdd)[0]", "set vhigh = $&vhigh", "set vh = $&vh"]
    for name, parity in names:
        inp, inn = PAIRS[parity]
        lines += [
            f"let cross_{name} = -1", f"let clock_{name} = -1",
            f"meas tran cross_{name} when v({inp}_{name})=v({inn}_{name}) cross=1",
            f"meas tran clock_{name} when v(clk_{name})=vh rise=1",
            f"let buffer_{name} = clock_{name} - 1.84e-9",
            f"let low_{name} = cross_{name} - buffer_{name} - 40e-12 - {BRACKET_BELOW_PS}e-12",
            f"let high_{name} = low_{name} + {BRACKET_PS}e-12",
            f"set cross_{name} = $&cross_{name}", f"set buffer_{name} = $&buffer_{name}",
            f"set low_{name} = $&low_{name}", f"set high_{name} = $&high_{name}",
            f"set start_{name} = $&low_{name}", f"set end_{name} = $&high_{name}",
        ]
    lines += ["destroy", f"repeat {HALVINGS}", "  let stop = 0"]
    for name, _ in names:
        lines += [
            f"  let mid = ($low_{name} + $high_{name})/2",
            f"  set mid_{name} = $&mid",
            "  let top = mid + 80e-12", "  let fall = mid + 1e-9", "  let bottom = mid + 1.08e-9",
            f"  alter @vstrobe_{name}[pwl] = [ 0 0 $&mid 0 $&top $vhigh $&fall $vhigh $&bottom 0 ]",
            "  if mid + 1.3e-9 gt stop", "    let stop = mid + 1.3e-9", "  end",
        ]
    lines += ["  tran 5p $&stop"]
    for name, _ in names:
        lines += [
            f"  let q = v(q_{name})[length(v(q_{name}))-1]",
            "  if q gt $vh", f"    set high_{name} = $mid_{name}", "  else", f"    set low_{name} = $mid_{name}", "  end",
        ]
    lines += ["  destroy", "end"]
    for name, _ in names:
        lines += [
            f"let flip = ($low_{name} + $high_{name})/2 + 40e-12 + $buffer_{name}",
            f"let found = $low_{name} gt $start_{name} and $high_{name} lt $end_{name} and $cross_{name} gt 0",
            f"let offset = (flip - $cross_{name})*1e12",
            f"echo offset {name} $&found $&offset >> model_sampler.txt",
        ]
    lines += [".endc"]
    return lines


def deck(header, netlist, kit, copies):
    names = [(f"{parity}_{copy}", parity) for parity in (0, 1) for copy in range(copies)]
    lines = ["hipstrobe model: sampler timing offsets of both parities", f".include {header}",
             f".include {netlist}", f".include {kit}", "vdd vdd 0 {vdd}"]
    for name, parity in names:
        lines += context(name, parity)
    lines += control(names) + [".end"]
    return "\n".join(lines) + "\n"


def read(path, copies):
    """Offsets in ps by parity from the deck's record; every copy must have been bracketed."""
    offsets = {0: [], 1: []}
    with open(path) as record:
        for line in record:
            fields = line.split()
            if len(fields) != 4 or fields[0] != "offset":
                raise ValueError(f"garbled sampler record line: {line.strip()!r}")
            parity = int(fields[1].split("_")[0])
            if float(fields[2]) < 0.5:
                raise ValueError(f"sampler {fields[1]} flipped outside its bracket")
            offsets[parity].append(float(fields[3]))
    for parity in (0, 1):
        if len(offsets[parity]) != copies:
            raise ValueError(f"{len(offsets[parity])} samplers of parity {parity} in the record, expected {copies}")
    return offsets


if __name__ == "__main__":
    sys.stdout.write(deck(*sys.argv[1:4], int(sys.argv[4])))
