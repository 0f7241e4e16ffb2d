"""Writes benches/compensator_block.sp, whose phase and input sources are long but regular.

usage: python3 scripts/compensator_block.py
"""
from pathlib import Path

A, B = "10m", "30m"
# e per frame and whether the d branch is on
frames = [("0", 0), ("0", 0), ("0", 0), ("0", 1), ("0", 1), ("ea", 1), ("ea", 1), ("ea", 1), ("0", 0), ("eb", 0),
          ("eb", 1)]
N = len(frames)

def sense_time(t, stretch):
    """Map a time in ticks within a frame to the stretched frame."""
    if t <= 3.5:
        return t
    if t <= 8.0:
        return 3.5 + stretch * (t - 3.5)
    return t + (stretch - 1) * 4.5

def fmt(x):
    return f"{x:g}"

def phases(suffix, stretch, period):
    T = lambda t: fmt(sense_time(t, stretch))
    p = period
    lines = []
    def pulse(name, hi, rise, fall, per, start=0.0):
        # rise and fall in ticks within the period; a phase high across the frame end is a low pulse
        lo_v, hi_v = ("0", "{vdd}") if hi else ("{vdd}", "0")
        width = fall - rise
        lines.append(f"v{name}{suffix} l_{name}{suffix} 0 pulse({lo_v} {hi_v} {{{fmt(start + rise)}*tick}} 200p 200p "
                     f"{{{fmt(width)}*tick-200p}} {{{fmt(per)}*tick}})")
    s = lambda t: sense_time(t, stretch)
    # reset: low from 3.5 to 8.5
    pulse("reset", False, s(3.5), s(8.5), p)
    pulse("reset_b", True, s(3.5), s(8.5), p)
    pulse("sense", True, s(4.0), s(8.0), p)
    pulse("sense_b", False, s(4.0), s(8.0), p)
    pulse("parity", True, 0, p, 2 * p, start=p)
    pulse("parity_b", False, 0, p, 2 * p, start=p)
    pulse("sample_odd", True, s(0.5), s(7.5), 2 * p, start=p)
    pulse("sample_odd_b", False, s(0.5), s(7.5), 2 * p, start=p)
    pulse("sample_even", True, s(0.5), s(7.5), 2 * p)
    pulse("sample_even_b", False, s(0.5), s(7.5), 2 * p)
    pulse("merge_odd", True, s(0.5), s(3.0), 2 * p, start=p)
    pulse("merge_odd_b", False, s(0.5), s(3.0), 2 * p, start=p)
    pulse("merge_even", True, s(0.5), s(3.0), 2 * p)
    pulse("merge_even_b", False, s(0.5), s(3.0), 2 * p)
    pulse("track", True, s(4.0), s(7.5), p)
    pulse("track_b", False, s(4.0), s(7.5), p)
    pulse("force", True, s(8.0), s(16.0), p)
    pulse("force_b", False, s(8.0), s(16.0), p)
    # hold and the reads follow the d branch state of each frame; a read only in its parity;
    # hold falls on the reads' rising edge, at half tick {join}, and rises at 8.5
    if stretch == 1:
        join_at = lambda k: f"{k * period}*tick+join*tick/2"
    else:
        join_at = lambda k: f"{k * period + 3.5 - stretch * 3.5}*tick+{stretch}*join*tick/2"
    for name, hi_in_window, t1, parity in (("hold", False, 8.5, None), ("read_odd", True, 8.0, 1),
                                           ("read_even", True, 8.0, 0)):
        for comp in ("", "_b"):
            idle_high = (not hi_in_window) ^ (comp == "_b")
            idle, active = ("{vdd}", "0") if idle_high else ("0", "{vdd}")
            pts = [f"0 {idle}"]
            for k, (_, on) in enumerate(frames):
                if on and (parity is None or k % 2 == parity):
                    a, b = join_at(k), fmt(k * p + s(t1))
                    pts += [f"{{{a}}} {idle}", f"{{{a}+200p}} {active}",
                            f"{{{b}*tick}} {active}", f"{{{b}*tick+200p}} {idle}"]
            lines.append(f"v{name}{comp}{suffix} l_{name}{comp}{suffix} 0 pwl(" + pts[0])
            for i in range(1, len(pts), 4):
                lines.append("+ " + " ".join(pts[i:i + 4]))
            lines[-1] += ")"
    return lines

def source(suffix, stretch, period):
    s = lambda t: sense_time(t, stretch)
    pts = ["0 0.3"]
    for k, (e, _) in enumerate(frames):
        base = k * period
        pts.append(f"{{{fmt(base + s(3.5))}*tick}} 0.3 {{{fmt(base + s(3.5))}*tick+5n}} {{vdd/2}} "
                   f"{{{fmt(base + s(4.0))}*tick}} {{vdd/2}} {{{fmt(base + s(4.0))}*tick+5n}} {{vdd/2+{e}}}")
        pts.append(f"{{{fmt(base + s(8.0))}*tick}} {{vdd/2+{e}}} {{{fmt(base + s(8.0))}*tick+5n}} 0.3")
    out = [f"vin{suffix} inideal{suffix} 0 pwl(" + pts[0]]
    out += ["+ " + x for x in pts[1:]]
    out[-1] += ")"
    return out

def buffers(suffix):
    names = ["reset", "reset_b", "sense", "sense_b", "hold", "hold_b", "parity", "parity_b",
             "sample_odd", "sample_odd_b", "sample_even", "sample_even_b", "merge_odd", "merge_odd_b",
             "merge_even", "merge_even_b", "read_odd", "read_odd_b", "read_even", "read_even_b",
             "track", "track_b", "force", "force_b"]
    heavy = {"reset", "reset_b", "sense", "sense_b", "parity", "parity_b"}
    lines = []
    for n in names:
        cell = "sg13g2_buf_4" if n in heavy else "sg13g2_buf_2"
        lines.append(f"xbuf_{n}{suffix} {n}{suffix} l_{n}{suffix} logic vss {cell}")
    for n in names:
        lines.append(f"cw_{n}{suffix} {n}{suffix} vss 15f")
    return lines

def instance(suffix, supply):
    s = suffix
    return [
        f"iib{s} {supply} ib{s} 10u",
        f"vcmsource{s} vcmideal{s} 0 {{vdd/2}}",
        f"rvcm{s} vcmideal{s} vcm{s} {{rvcm}}",
        f"cw_vcm{s} vcm{s} vss 20f",
        f"rin{s} inideal{s} in{s} 10k",
        f"xcomp{s} {supply} vss ib{s} vcm{s} in{s} out{s} reset{s} reset_b{s} sense{s} sense_b{s} hold{s} hold_b{s}",
        f"+ parity{s} parity_b{s} sample_odd{s} sample_odd_b{s} sample_even{s} sample_even_b{s}",
        f"+ merge_odd{s} merge_odd_b{s} merge_even{s} merge_even_b{s} read_odd{s} read_odd_b{s}",
        f"+ read_even{s} read_even_b{s} compensator",
        f"cw_out{s} out{s} vss 20f",
        "* pwmgen's sample plate: tracks out from 4.0 to 7.5, on the ramp's end while forcing" if not s else "",
        f"xtrack{s} out{s} plate{s} track{s} track_b{s} logic vss compensator_switch wn=2u wp=4u",
        f"xplate{s} plate{s} vss cap_cmim w=18u l=18u",
        f"xramp{s} plate{s} rampend{s} force{s} force_b{s} logic vss compensator_switch wn=4u wp=8u",
        f"vrampend{s} rampend{s} 0 {{vdd/2+0.2}}",
    ]

L = ["compensator block: kp, kd, settling at 7.5 and supply current over ten frames",
     "* written by scripts/compensator_block.py; edit that script, not this deck",
     ".include ../cells/compensator.spice",
     ".param vdd=1.2 vact=3.3 rvcm=1k join=9",
     f".param tick=244.140625n frame={{16*tick}} ea={A} eb={B}",
     "* frames 0 to 10: e = 0, 0, 0, 0, 0, ea, ea, ea, 0, eb, eb; the d branch is off in 0 to 2, 8 and 9;",
     "* frame 3 is the first with d on, and frame 4 the base of the gains",
     "* frames 0 to 2 clear the history plates of their operating-point charge",
     "* the second copy runs the same frames with a sense phase four times longer (3.5 to 21.5),",
     "* as a settled reference; the d branch joins (hold falls, a read rises) at half tick join",
     "* rshunt drains the held plates, more so in the long copy: a few mv of the settling error",
     "vdd vdd 0 {vdd}",
     "vddlong vddlong 0 {vdd}",
     "vlogic logic 0 {vdd}",
     "vss vss 0 0",
     "* vcm through 1 kohm; the bias cell's 25 kohm thevenin (rvcm=25k) lets the history plates' signal",
     "* charge move vcm, which out sees some 30 times over while d is joined",
     "* in through a charge-amplifier-like 10 kohm",
     "* at the reset level 0.3 v from 8.0 to 3.5, at vcm from 3.5 and at vcm + e from 4.0",
     ]
L += instance("", "vdd")
L += instance("long", "vddlong")
L += ["* phases from pulse and pwl sources through kit buffers, as from the logic"]
L += phases("", 1, 16)
L += source("", 1, 16)
L += buffers("")
L += phases("long", 4, 16 + 13.5)
L += source("long", 4, 16 + 13.5)
L += buffers("long")
L = [x for x in L if x]
L += [".options klu method=trap xmu=0.3 reltol=2e-3 rshunt=1e10 chgtol=1e-17"]

tick = 244.140625e-9
frame = 16 * tick
long = (16 + 13.5) * tick
stop = N * long
L += [f".tran 10n {stop*1e6:.4f}u"]
L += [".control", "save v(out) v(outlong) v(vcmideal) i(vdd)", "run"]
def t(x):
    return f"{x*1e9:.4f}n"
for k in range(3, N):
    L.append(f"meas tran out{k} find v(out) at={t(k*frame + 7.5*tick - 1e-9)}")
    L.append(f"meas tran long{k} find v(outlong) at={t(k*long + 19.5*tick - 1e-9)}")
    L.append(f"meas tran after{k} find v(out) at={t(k*frame + 7.5*tick + 5e-9)}")
L.append(f"meas tran midrail find v(vcmideal) at={t(2*frame)}")
L.append(f"meas tran idd avg i(vdd) from={t(3*frame)} to={t(N*frame)}")
L.append(f"meas tran out_max max v(out) from={t(3*frame)} to={t(N*frame)}")
L.append(f"meas tran out_min min v(out) from={t(3*frame)} to={t(N*frame)}")
L += [
    "* each term alone: frame 5 has e(n) = ea, frame 6 adds e(n-1), frame 7 adds e(n-2)",
    "let ea = 10m",
    "let eb = 30m",
    "let offset_mv = 1000*(out4-midrail)",
    "* the first frame with d on after frames with d off, against a later one at the same e",
    "let d_on_kick_mv = 1000*(out3-out4)",
    "let term0 = (out5-out4)/ea",
    "let term1 = (out6-out5)/ea",
    "let term2 = (out7-out6)/ea",
    "let kd = -term1/2",
    "let kp = (out7-out4)/ea",
    "* the same from the copy with the long sense, settled",
    "let kp_settled = (long7-long4)/ea",
    "let kd_settled = -(long6-long5)/(2*ea)",
    "* kd again from the first and last terms, as a check of the 1.5 : -2 : 0.5 shape",
    "let kd_first = (term0-kp)/1.5",
    "let kd_last = 2*term2",
    "* d off: frame 8 at e = 0, frame 9 at eb",
    "let kp_doff = (out9-out8)/eb",
    "let offset_doff_mv = 1000*(out8-midrail)",
    "* d back on in frame 10 with e(n-1) = eb sampled while it was off: the history is right",
    "* if out moves by (term0 + term1) eb",
    "let return_error_mv = 1000*(out10-out4-(term0+term1)*eb)",
]

# frame 3 carries the first-frame kick, printed on its own
L.append(f"let settle = vector({N-4})")
for i, k in enumerate(range(4, N)):
    L.append(f"let settle[{i}] = abs(out{k}-long{k})")
for k in range(3, N):
    L.append(f"let kick{k} = abs(after{k}-out{k})")
L += ["let settle_error_mv = 1000*vecmax(settle)",
      "let steps = vector(2)",
      "let steps[0] = abs(long5-long4)",
      "let steps[1] = abs(long10-long4)",
      "let step_mv = 1000*vecmax(steps)",
      "let settle_error_pct = 100*settle_error_mv/step_mv"]
L.append(f"let kicks = vector({N-3})")
for i, k in enumerate(range(3, N)):
    L.append(f"let kicks[{i}] = kick{k}")
L += ["let kick_7p5_mv = 1000*vecmax(kicks)",
      "let idd_ua = -1e6*idd",
      "let out_max_v = out_max",
      "let out_min_v = out_min"]
L.append("print " + " ".join(f"out{k}" for k in range(3, N)))
L.append("print " + " ".join(f"long{k}" for k in range(3, N)))
for name in ["kp", "kd", "kp_settled", "kd_settled", "kd_first", "kd_last", "term0", "term1", "term2", "kp_doff", "offset_mv", "d_on_kick_mv",
             "offset_doff_mv", "return_error_mv", "settle_error_mv", "settle_error_pct", "kick_7p5_mv",
             "out_max_v", "out_min_v", "idd_ua"]:
    L.append(f"print {name}")
L += [".endc", ".end"]
(Path(__file__).resolve().parent.parent / "benches/compensator_block.sp").write_text("\n".join(L) + "\n")
