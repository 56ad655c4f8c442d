#!/usr/bin/env python3
"""Generate benches/tspc_deser_tb.sp, the self-checking deserialiser testbench."""
import os

PERIOD = 0.5e-9
EDGE = 30e-12
LAUNCH = 20e-12
FIRST_RISE = 1.0e-9
RST_RELEASE = 5.45e-9
FIRST_FALL = 5.75e-9
BIT_MIN = -8
BIT_MAX = 40
WORDS = 3
LINES = ["d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7", "m"]


def prbs7(count, seed):
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def fall_time(n):
    return FIRST_FALL + (n - 1) * PERIOD


def pwl_lines(bits):
    level = ["0", "{vdd}"]
    points = [(0.0, level[bits[0]])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = fall_time(BIT_MIN + k) - PERIOD / 2 + LAUNCH
            points.append((start, level[bits[k - 1]]))
            points.append((start + EDGE, level[bits[k]]))
    text = []
    current = "+ pwl("
    for t, v in points:
        item = f"{t * 1e12:.0f}p {v} "
        if len(current) + len(item) > 78:
            text.append(current.rstrip())
            current = "+ "
        current += item
    text.append(current.rstrip() + ")")
    return text


def main():
    count = BIT_MAX - BIT_MIN + 1
    patterns = [prbs7(count, 0x7F - 11 * j) for j in range(len(LINES))]
    deck = []
    add = deck.append
    add("* tspc_deser testbench")
    add("* Written by tspc_deser_tb.py. Edit the script and run it again to change the patterns.")
    add(".lib cornerMOSlv.lib mos_tt")
    add(".lib cornerMOShv.lib mos_tt")
    add(".lib cornerRES.lib res_typ")
    add(".lib cornerCAP.lib cap_typ")
    add(".lib cornerHBT.lib hbt_typ")
    add("* The corner sets .temp, vdd and vcc, so the deck runs under signoff sim.")
    add("")
    add(".include ../ip/tspc_deser.sp")
    add(".csparam vsupply={vdd}")
    add("* give the dynamic flop nodes a path to ground so the operating point converges when cold")
    add(".option rshunt=1e12")
    add("")
    add("* supply")
    add("vdd vdd 0 {vdd}")
    add("vss vss 0 0")
    add("")
    add("* 2 GHz clock, 30 ps edges")
    add(f"vck cks 0 pulse(0 {{vdd}} {FIRST_RISE * 1e9:g}n {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
        f"{(PERIOD / 2 - EDGE) * 1e12:g}p {PERIOD * 1e12:g}p)")
    add("rck cks ck 100")
    add("")
    add("* release rst in a low clock phase, clear of the internal clock edges at every corner")
    add(f"vrst rsts 0 pwl(0 {{vdd}} {RST_RELEASE * 1e12:.0f}p {{vdd}} "
        f"{(RST_RELEASE + EDGE) * 1e12:.0f}p 0)")
    add("rrst rsts rst 100")
    add("")
    for name, bits in zip(LINES, patterns):
        add(f"* line {name}, PRBS7, each bit launched {LAUNCH * 1e12:.0f} ps after a rising clock edge")
        add(f"v{name} {name}s 0")
        deck.extend(pwl_lines(bits))
        add(f"r{name} {name}s {name} 100")
        add("")
    ports = ["ck", "rst"] + LINES + [f"q{k}" for k in range(64)] + [f"mq{i}" for i in range(8)] \
        + ["wclk", "vdd", "vss"]
    line = "xdut"
    for p in ports:
        if len(line) + len(p) + 1 > 78:
            add(line)
            line = "+"
        line += " " + p
    add(line + " tspc_deser")
    add("")
    add("* load every output with 5 fF, the word clock with 20 fF of logic")
    for k in range(64):
        add(f"cq{k} q{k} 0 5f")
    for i in range(8):
        add(f"cmq{i} mq{i} 0 5f")
    add("cwclk wclk 0 20f")
    add("")

    first_load = fall_time(8) + PERIOD / 2
    stop = first_load + WORDS * 8 * PERIOD + 1.0e-9
    add(".control")
    add("set num_threads=1")
    add("")
    add("* store the patterns, line after line, first entry is the bit at falling edge "
        + str(BIT_MIN))
    add(f"let nbit = {count}")
    add(f"let bitmin = {BIT_MIN}")
    add(f"let nline = {len(LINES)}")
    add(f"let nword = {WORDS}")
    add("let pattern = vector(nline*nbit)")
    for j, bits in enumerate(patterns):
        add(f"compose line{j} values " + " ".join(map(str, bits)))
        add("let k = 0")
        add("while k < nbit")
        add(f"  let pattern[{j}*nbit + k] = line{j}[k]")
        add("  let k = k + 1")
        add("end")
    add("")
    add("let half = vsupply/2")
    add("save " + " ".join(f"q{k}" for k in range(64)))
    add("save " + " ".join(f"mq{i}" for i in range(8)) + " wclk ck rst vdd#branch")
    add(f"tran 2p {stop * 1e9:.2f}n")
    add("")
    add("* sample every output 0.3 ns after wclk rises and again just after the next rise")
    add("let early = vector(nline*8*nword)")
    add("let late = vector(nline*8*nword)")
    add("let failed = 0")
    add("let w = 0")
    add("while w < nword")
    add(f"  let tload = {first_load:.4e} + w*{8 * PERIOD:.1e}")
    add("  let tfrom = tload - 0.1e-9")
    add(f"  let tnext = tfrom + {8 * PERIOD:.1e}")
    add("  let tw1 = -1")
    add("  let tw2 = -1")
    add("  meas tran tw1 when v(wclk)=$&half rise=1 td=$&tfrom")
    add("  meas tran tw2 when v(wclk)=$&half rise=1 td=$&tnext")
    add("  if min(tw1, tw2) < 0")
    add("    let failed = failed + 1")
    add("  end")
    add("  let te = tw1 + 0.3e-9")
    add("  let tl = tw2 + 0.05e-9")
    add("  let j = 0")
    add("  while j < nline")
    add("    let i = 0")
    add("    while i < 8")
    add("      if j < 8")
    add("        let k = 8*j + i")
    add("        set qn = q$&k")
    add("      else")
    add("        set qn = mq$&i")
    add("      end")
    add("      let s1 = -1")
    add("      let s2 = -1")
    add("      meas tran s1 find v($qn) at=$&te")
    add("      meas tran s2 find v($qn) at=$&tl")
    add("      if min(s1, s2) < -0.5")
    add("        let failed = failed + 1")
    add("      end")
    add("      let slot = (w*nline + j)*8 + i")
    add("      let early[slot] = s1 gt half")
    add("      let late[slot] = s2 gt half")
    add("      let i = i + 1")
    add("    end")
    add("    let j = j + 1")
    add("  end")
    add("  let w = w + 1")
    add("end")
    add("")
    add("* find the falling edge after rst release that carries bit 0 of word 1")
    add("let word_latency_cycles = -99")
    add("let shift = -4")
    add("while shift <= 4")
    add("  let errors = 0")
    add("  let j = 0")
    add("  while j < nline")
    add("    let i = 0")
    add("    while i < 8")
    add("      let e = pattern[j*nbit + 1 + shift + i - bitmin]")
    add("      let errors = errors + abs(early[j*8 + i] - e)")
    add("      let i = i + 1")
    add("    end")
    add("    let j = j + 1")
    add("  end")
    add("  if errors = 0")
    add("    let word_latency_cycles = 1 + shift")
    add("  end")
    add("  let shift = shift + 1")
    add("end")
    add("")
    add("* count errors against bit 0 at falling edge 1, both samples of every word")
    add("let bit_errors = 0")
    add("let line_errors = vector(nline)*0")
    add("let w = 0")
    add("while w < nword")
    add("  let j = 0")
    add("  while j < nline")
    add("    let i = 0")
    add("    while i < 8")
    add("      let slot = (w*nline + j)*8 + i")
    add("      let e = pattern[j*nbit + 8*w + 1 + i - bitmin]")
    add("      let miss = abs(early[slot] - e) + abs(late[slot] - e)")
    add("      let bit_errors = bit_errors + miss")
    add("      let line_errors[j] = line_errors[j] + miss")
    add("      let i = i + 1")
    add("    end")
    add("    let j = j + 1")
    add("  end")
    add("  let w = w + 1")
    add("end")
    for j, name in enumerate(LINES):
        add(f"let errors_{name} = line_errors[{j}]")
        add(f'echo "errors_{name} = $&errors_{name}"')
    add("let bits_compared = 2*nline*8*nword")
    add("")
    add("* time the word clock against the rising clock edge that loads word 1")
    add(f"let tck = {first_load:.4e} + {EDGE / 2:.1e}")
    add("let twr = -1")
    add("let twf = -1")
    add("let twn = -1")
    add("meas tran twr when v(wclk)=$&half rise=1 td=$&tck")
    add("meas tran twf when v(wclk)=$&half fall=1 td=$&twr")
    add("meas tran twn when v(wclk)=$&half rise=1 td=$&twf")
    add("if min(min(twr, twf), twn) < 0")
    add("  let failed = failed + 1")
    add("end")
    add("let wclk_delay_ps = 1e12*(twr - tck)")
    add("let wclk_period_ns = 1e9*(twn - twr)")
    add("let wclk_duty_pct = 100*(twf - twr)/(twn - twr)")
    add("")
    add("* average the supply current over two words")
    add("let idd = 1")
    add(f"meas tran idd avg i(vdd) from={first_load:.4e} to={first_load + 16 * PERIOD:.4e}")
    add("let idd_ma = -1000*idd")
    add("")
    add('echo "bit_errors = $&bit_errors"')
    add('echo "bits_compared = $&bits_compared"')
    add('echo "word_latency_cycles = $&word_latency_cycles"')
    add('echo "wclk_delay_ps = $&wclk_delay_ps"')
    add('echo "wclk_period_ns = $&wclk_period_ns"')
    add('echo "wclk_duty_pct = $&wclk_duty_pct"')
    add('echo "idd_ma = $&idd_ma"')
    add("if failed > 0")
    add('  echo "tspc_deser_tb: $&failed measurements failed"')
    add("  quit 1")
    add("end")
    add("if idd > 0")
    add('  echo "tspc_deser_tb: supply current not measured"')
    add("  quit 1")
    add("end")
    add("quit 0")
    add(".endc")
    add(".end")
    here = os.path.dirname(os.path.abspath(__file__))
    target = os.path.join(here, "tspc_deser_tb.sp")
    with open(target, "w") as f:
        f.write("\n".join(deck) + "\n")
    print(f"wrote {target}: {len(LINES)} lines, {WORDS} words, bits {BIT_MIN} to {BIT_MAX}")


if __name__ == "__main__":
    main()
