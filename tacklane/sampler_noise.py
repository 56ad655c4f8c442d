# Sampler gain and noise

import math
from typing import NamedTuple

# A decision regenerates whatever the master's tracking nodes hold when the clock turns, so their
# noise counts over its whole band. It is integrated up to 100 GHz, eight to ten times the nodes'
# bandwidth (12.6 GHz at tt, 10 GHz at ss_hot), where the density has fallen by 20 dB and 200 GHz
# would add under 2%. Less than 0.1% of the power lies below 10 MHz, so the lower end hardly matters.
BAND_LOW = 1e6
BAND_HIGH = 100e9
POINTS_PER_DECADE = 20

# Gains are read at 1 GHz, above the HBTs' thermal corner and far below the tracking poles.
GAIN_FREQUENCY = 1e9

DATA_LOW = 0.2
CLOCK_HIGH = 0.9
CLOCK_SWING = 0.3
REFERENCE_CURRENT = 1e-3
REFERENCE_UNITS = 10
# The threshold is looked for within 100 mV of its nominal value, tap and trim steps of 2 mV.
TAP_STEP = 2e-3
TRIM_STEP = 2e-3
SWEEP = 0.05
SWEEP_STEP = 0.5e-3
SLAVE_HOLD = 300e-6
SLAVE_LATCHED = 0.1
BALANCED = 1e-3


class SamplerNoise(NamedTuple):
    gain: float
    noise_rms: float


def code_nets(code, bits):
    return ["vdd" if (code >> i) & 1 else "0" for i in range(bits)]


def deck(corner, tap_code=0, trim_code=0):
    """Deck lines of the +h sampler's .noise run in its tracking phase at the corner.

    corner gives header, netlist, vcc and vdd, as the lane bench's corner does; tap_code is the
    threshold DAC's magnitude (0 to 127) and trim_code the signed offset trim (-31 to 31).
    """
    if not 0 <= tap_code <= 127:
        raise ValueError(f"tap code {tap_code} is outside 0 to 127")
    if not -31 <= trim_code <= 31:
        raise ValueError(f"trim code {trim_code} is outside -31 to 31")
    vcc, vdd = corner.vcc, corner.vdd
    centre = (tap_code * TAP_STEP + trim_code * TRIM_STEP) / 2
    taps = " ".join(code_nets(tap_code, 7))
    trims = " ".join(code_nets(abs(trim_code), 5) + ["vdd" if trim_code < 0 else "0"])
    return [
        "* sampler preamplifier noise, tracking phase",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* supplies and bias",
        f"vvcc vcc 0 {vcc}",
        f"vvdd vdd 0 {vdd}",
        "* The bias block's own operating point does not converge beside the sampler's HBTs, so a",
        "* diode of ten unit tails stands for its output. Its noise is well under 0.1% of the total.",
        f"iref vcc vbn {REFERENCE_CURRENT:.4g}",
        f"xmref vbn vbn 0 0 sg13_hv_nmos w=10u l=1u ng=2 m={REFERENCE_UNITS}",
        "cw_vbn vbn 0 200f",
        "",
        "* clock held with ckn high, so the master tracks the preamplifier",
        f"vckp ckp_src 0 {vcc - CLOCK_HIGH - CLOCK_SWING:.4f}",
        f"vckn ckn_src 0 {vcc - CLOCK_HIGH:.4f}",
        "rckp ckp_src ckp 50",
        "rckn ckn_src ckn 50",
        "",
        "* data at the CTLE's common mode, each side half the differential level",
        "* The source resistors are noiseless, so the figures hold the sampler's own noise alone.",
        f"vdcm dcm 0 {vcc - DATA_LOW:.4f}",
        "vdp srcp dcm dc 0 ac 0.5",
        "edn srcn dcm srcp dcm -1",
        "rdp srcp dp 50 noisy=0",
        "rdn srcn dn 50 noisy=0",
        "",
        f"xs dp dn ckp ckn qp qn {taps} 0 {trims} vbn vcc vdd 0 sampler mon=0",
        "",
        "* hold the slave in one state",
        "* Without the pull the operating point sits at the slave latch's balance point.",
        f"ihold qn 0 {SLAVE_HOLD:.4g}",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* find the input that balances the tracking nodes, the sampler's threshold",
        f"dc vdp {centre - SWEEP:.4g} {centre + SWEEP:.4g} {SWEEP_STEP:.4g}",
        "let track_split = v(xs.mp) - v(xs.mn)",
        "meas dc balance when track_split=0",
        "let threshold = 2 * balance",
        'echo "threshold = $&threshold"',
        "alter @vdp[dc] = balance",
        "",
        "* gains and noise at the threshold",
        "op",
        "let slave_split = v(qp) - v(qn)",
        "let track_offset = v(xs.mp) - v(xs.mn)",
        'echo "slave_split = $&slave_split"',
        'echo "track_offset = $&track_offset"',
        f"ac lin 1 {GAIN_FREQUENCY:.4g} {GAIN_FREQUENCY:.4g}",
        "let latch_gain = mag(v(xs.pp) - v(xs.pn))",
        "let track_gain = mag(v(xs.mp) - v(xs.mn))",
        'echo "latch_gain = $&latch_gain"',
        'echo "track_gain = $&track_gain"',
        f"noise v(xs.mp,xs.mn) vdp dec {POINTS_PER_DECADE} {BAND_LOW:.4g} {BAND_HIGH:.4g} 1",
        "setplot noise2",
        "print all",
        "quit 0",
        ".endc",
        ".end",
    ]


NAMES = ("threshold", "slave_split", "track_offset", "latch_gain", "track_gain", "onoise_total")


def parse(text):
    """Gain at the latch input and input-referred rms noise, in V, from the deck's log.

    The noise is the master's tracking-node noise over the band divided by the gain from the
    data pins to those nodes. Every device's share must be finite and not negative, because
    a model whose noise goes negative makes the total read low.
    """
    values, shares = {}, []
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        name = name.strip().lower()
        if not separator or not (name in NAMES or name.startswith("onoise_total_")):
            continue
        try:
            number = float(value.split()[0])
        except (ValueError, IndexError):
            raise ValueError(f"the noise log holds an unreadable value: {line.strip()}") from None
        if name.startswith("onoise_total_"):
            shares.append((name, number))
        else:
            values[name] = number
    for name in NAMES:
        if name not in values:
            raise ValueError(f"the noise log holds no {name}")
    if not shares:
        raise ValueError("the noise log holds no device shares")
    bad = [name for name, value in shares if not math.isfinite(value) or value < 0]
    if bad:
        raise ValueError(f"{len(bad)} device noise shares are negative or not finite, first {bad[0]}")
    if abs(values["track_offset"]) > BALANCED:
        raise ValueError(f"the tracking nodes sit {1e3 * values['track_offset']:.2f} mV apart at the threshold")
    if abs(values["slave_split"]) < SLAVE_LATCHED:
        raise ValueError(f"the slave is not latched ({1e3 * values['slave_split']:.1f} mV)")
    for name in ("latch_gain", "track_gain", "onoise_total"):
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise ValueError(f"{name} reads {values[name]}")
    return SamplerNoise(values["latch_gain"], values["onoise_total"] / values["track_gain"])
