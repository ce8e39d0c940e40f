"""Block and closed-loop decks of the model fit"""

# bench common mode, as benches/closed_loop.sp sets vcm
VCM = 0.4
# frequency of the admittance runs
AC_FREQUENCY = 20e3


def head(title, setup, with_model=False):
    lines = [f"* {title}",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {setup.root}/spice/pb_fdda.sp",
             f".include {setup.root}/spice/pocketbuffer.sp",
             f".include {setup.root}/benches/fixture.sp"]
    if with_model:
        lines.append(f".include {setup.root}/spice/pocketbuffer_model.sp")

    # Repeat the run's parameters after the levels, whose own defaults (schematic_wires=0)
    # would otherwise stand, since ngspice takes the last value of a parameter.
    lines.append("* parameters of the run")
    lines += [line for line in setup.header.read_text().splitlines() if line.lower().startswith(".param")]
    return "\n".join(lines) + "\n"


def control(body):
    return ".control\nset num_threads=1\n" + body.strip() + "\n.endc\n.end\n"


def bias_output(setup):
    """pb_bias and its reference unit on the host reference, and one output stage with its input swept."""
    return head("Bias and output stage transfer", setup) + f"""
* supplies and host reference, each block on its own supply source
vsupply vdd 0 {{vdd}}
vhost vhost 0 {{vdd}}
xhost vhost vdd hostout pb_host
vmib hostout ibias_int 0
vbiasvdd vdd vddb 0
xreference ibias_int 0 0 pb_reference
xbias ibias_int vbn vbp vbpc vrc vddb 0 0 pb_bias

* output stage, its output held at vcm
vstagevdd vdd vdds 0
vin in 0 0.2
vout out 0 {VCM}
xstage in out vbp vrc vdds vdds 0 0 pb_output

* a second bias copy on a bench current, for the reference diode's slope
iref vdd ir 40n
xreference2 ir 0 0 pb_reference
xslope ir vbn2 vbp2 vbpc2 vrc2 vdd 0 0 pb_bias
""" + control(f"""
op
write {setup.dir}/bias_op.raw v(vbn) v(vbp) v(vbpc) v(vrc) v(ibias_int) i(vmib) i(vbiasvdd)
dc vin 0 0.5 1m
write {setup.dir}/output_dc.raw v(in) i(vout)
dc iref 36n 44n 1n
write {setup.dir}/reference_dc.raw v(ir)
""")


def block_sources(bias):
    return f"""
* bias nodes at the values pb_bias gave on the host reference
vsupply vdd 0 {{vdd}}
vbn vbn 0 {bias['vbn']:.9g}
vbpc vbpc 0 {bias['vbpc']:.9g}
vbp vbp 0 {bias['vbp']:.9g}
vrc vrc 0 {bias['vrc']:.9g}
"""


def input_stage(bias, vx0, vfb):
    return f"""
* input stage: cell sources on their own supply source, x and y at the output stage's
* input level, every input at vcm
vsrc vdd vsrc 0
v1p in1p 0 {VCM}
v1n in1n 0 {VCM}
v2p in2p 0 {VCM}
v2n in2n 0 {VCM}
vx x 0 {vx0:.9g}
vy y 0 {vx0:.9g}
vfb vcmfb 0 {vfb:.9g}
xinput in1p in1n in2p in2n x y gca gcb gcc vcmfb vbn vbpc vsrc 0 0 da1 pb_input

* CMFB cell: both sense inputs on one source, its replicas on the CMFB sink and its output
* on the vcmfb diode, both in pb_input; vfb holds vcmfb, so i(vfb) is the sense current less
* the diode's, as the steered loads' gates draw none
vcsrc vdd csrc 0
vcs sensep 0 {VCM}
vtie sensen sensep 0
vcv vcm 0 {VCM}
xcmfb sensep sensen vcm vcmfb gcc vbpc csrc pb_cmfb
"""


def operating_points(setup, bias, vx0):
    """Output stage at its operating point, input and CMFB cells against vcmfb, cell laws."""
    f = AC_FREQUENCY
    return head("Block operating points and cell laws", setup) + block_sources(bias) + f"""
* output stage at the input level that balances it, with the channel's wires on it
vstagevdd vdd vdds 0
vin in 0 {vx0:.9g}
vout out 0 {VCM}
xstage in out vbp vrc vdds vdds 0 0 pb_output
""" + output_loads(setup.root) + input_stage(bias, vx0, bias["vbn"]) + control(f"""
dc vout {VCM - 0.02} {VCM + 0.02} 1m
write {setup.dir}/output_go.raw v(out) i(vout)
alter vout ac = 1
ac lin 1 {f} {f}
write {setup.dir}/output_ac_out.raw i(vin) i(vout)
alter vout ac = 0
alter vin ac = 1
ac lin 1 {f} {f}
write {setup.dir}/output_ac_in.raw i(vin) i(vout)
dc vfb 0 0.5 1m
write {setup.dir}/input_fb.raw v(vcmfb) i(vx) i(vy)
write {setup.dir}/cmfb_fb.raw v(vcmfb) i(vfb)
dc v1p 0.28 0.52 2m
write {setup.dir}/law_a.raw v(in1p) v(gca) v(gcb) i(vx) i(vy) i(v1p)
dc v2p 0.28 0.52 2m
write {setup.dir}/law_b.raw v(in2p) v(gca) v(gcb) i(vx) i(vy) i(v2p)
""")


WELL_CELLS = ("pb_input_wells", "pb_cmfb_wells")
LOAD_CELLS = ("pb_nwell", "cparasitic") + WELL_CELLS
CONDITIONS = (".if", ".elseif", ".else", ".endif")


def level_loads(root):
    """Well junction and wire lines of pb_fdda, with their conditions, on the channel's own nets.

    pb_fdda reaches the channel's inner nets as xchannel.NET, which the block decks hold at
    top level as NET.
    """
    lines = []
    inside = False
    for line in (root / "spice" / "pb_fdda.sp").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "pb_fdda"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and (words[0].lower() in CONDITIONS
                                   or words[0][0] in "xX" and any(w in LOAD_CELLS for w in words)):
            lines.append(" ".join(w.removeprefix("xchannel.") for w in words))
    return lines


def on_output(line):
    """Whether a load line sits on an output or inside an output stage."""
    return any(node in ("outp", "outn") or node.startswith(("xoutp.", "xoutn.")) for node in line.split()[1:3])


def is_condition(line):
    return line.split()[0].lower() in CONDITIONS


def fdda_loads(root):
    """Well junctions and wires that pb_fdda adds around the first stage, at top level."""
    lines = [line for line in level_loads(root) if is_condition(line) or not on_output(line)]
    for cell in WELL_CELLS:
        if not any(line.split()[-1] == cell for line in lines):
            raise ValueError(f"pb_fdda places no {cell}")
    return "\n".join(["* wells and wires of pb_fdda", "vvss vss 0 0", "vvssf vssf 0 0",
                      "vvssb vssb 0 0", "vvso vso 0 0"] + lines) + "\n"


def output_loads(root):
    """The channel's wires on outp and inside its output stage, moved onto the stage of the block runs."""
    lines = []
    for line in level_loads(root):
        words = line.split()
        if is_condition(line):
            lines.append(line)
        elif on_output(line) and not any(n == "outn" or n.startswith("xoutn.") for n in words[1:3]):
            words[1:3] = ["out" if n == "outp" else n.replace("xoutp.", "xstage.") for n in words[1:3]]
            lines.append(" ".join(words))
    return "\n".join(["* wires of the channel on outp and inside its output stage", "vvss vss 0 0"] + lines) + "\n"


def input_sinks_loads(vx0, vfb0, gate):
    return f"""
* input stage with its PMOS off: vsrc, gca and gcb at the control level, so the sinks
* draw from gca and gcb and only the loads draw from x and y
vsrco vsrco 0 {gate:.9g}
vgao gcao 0 {gate:.9g}
vgbo gcbo 0 {gate:.9g}
vino ino 0 {VCM}
vxo xo 0 {vx0:.9g}
vyo yo 0 {vx0:.9g}
vfbo fbo 0 {vfb0:.9g}
vgco gcco 0 {gate:.9g}
vbno vbno 0 {{vbn_level}}
xoff ino ino ino ino xo yo gcao gcbo gcco fbo vbno vbpc vsrco 0 0 da1o pb_input
"""


def small_signal(setup, bias, vx0, vfb0, gate):
    """Input and CMFB cells at the balancing vcmfb: conductances and node capacitances."""
    f = AC_FREQUENCY
    sources = ["v1p", "vx", "vfb", "vcs", "vcv", "vbn"]
    runs = []
    for k, source in enumerate(sources):
        if k:
            runs.append(f"alter {sources[k - 1]} ac = 0")
        runs.append(f"alter {source} ac = 1")
        runs.append(f"ac lin 1 {f} {f}")
        runs.append(f"write {setup.dir}/admittance_{source}.raw i({source})")
    return head("Block conductances and capacitances", setup) + block_sources(bias) \
        + input_stage(bias, vx0, vfb0) + fdda_loads(setup.root) \
        + input_sinks_loads(vx0, vfb0, gate).replace("{vbn_level}", f"{bias['vbn']:.9g}") + control(f"""
op
write {setup.dir}/input_op.raw i(vx) i(vy) i(vfb) i(vsrc) i(vcsrc) i(vgao) i(vgbo) i(vxo) i(vyo)
dc vx {vx0 - 0.02:.9g} {vx0 + 0.02:.9g} 1m
write {setup.dir}/input_gox.raw v(x) i(vx)
dc vcs {VCM - 0.1} {VCM + 0.1} 2m
write {setup.dir}/cmfb_sense.raw v(sensep) i(vfb)
""" + "\n".join(runs))


def closed_loop(setup, parameters):
    """The transistor buffer and the model, each with its own sources and loads."""
    listed = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return head("Closed-loop response of the transistors and of the model", setup, with_model=True) + f"""
* supplies and bench common mode
vsupply vddr 0 {{vdd}}
vhost vhost 0 {{vdd}}
vcmsrc vcm 0 {VCM}

* transistor buffer, as benches/closed_loop.sp
vmvdd vddr vdd 0
xhost vhost vddr hostout pb_host
vmib hostout ibias 0
venin enin 0 0
xen enin en vddr pb_en_driver
vinp sp 0 dc {VCM} ac 0.5
vinn sn 0 dc {VCM} ac 0.5 180
rinp sp ip 1meg
rinn sn in 1meg
xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer
xloadp outp pb_load
xloadn outn pb_load

* model, its own host reference, enable, sources and loads
vmvddm vddr vddm 0
xhostm vhost vddr hostoutm pb_host
vmibm hostoutm ibiasm 0
xenm enin enm vddr pb_en_driver
rinpm sp ipm 1meg
rinnm sn inm 1meg
xmodel ipm inm outpm outnm vcm enm ibiasm vddm 0 pocketbuffer_model {listed}
xloadpm outpm pb_load
xloadnm outnm pb_load
""" + control(f"""
* A 1 ms pseudo-transient stands in where gmin and source stepping fail, as with a
* reference slip at fast_hot; ngspice's own 10 us would stop before vbn settles.
optran 1 1 1 1e-6 1e-3 0
op
write {setup.dir}/model_op.raw v(xdut.xfdda.xchannel.x) v(xdut.xfdda.xchannel.vcmfb) v(outp) v(outn) v(outpm) v(outnm)
save outp outn outpm outnm
ac dec 20 10 1meg
write {setup.dir}/model_ac.raw outp outn outpm outnm
""")


def follow(setup, name, runs, stop, step, parameters=None):
    """1 kHz differential sine through 1 MOhm after a wake, into the transistors or the model.

    runs lists (label, vic, amplitude) with the amplitude differential; each run writes
    NAME_LABEL.raw.
    """
    if parameters is None:
        buffer = "xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer"
        title = "Full-scale sine through the transistors"
    else:
        listed = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
        buffer = f"xdut ip in outp outn vcm en ibias vdd 0 pocketbuffer_model {listed}"
        title = "Full-scale sine through the model"
    label, vic, amplitude = runs[0]
    lines = []
    for k, (label, vic, amplitude) in enumerate(runs):
        if k:
            lines += [f"alterparam vic = {vic}", f"alterparam amplitude = {amplitude}", "reset"]
        lines += [f"tran {step} {stop} 0 {step}",
                  f"write {setup.dir}/{name}_{label}.raw outp outn sp sn"]
    return head(title, setup, with_model=parameters is not None) + f"""
.param vic={runs[0][1]}
.param amplitude={runs[0][2]}

* supplies and host reference
vsupply vddr 0 {{vdd}}
vhost vhost 0 {{vdd}}
vmvdd vddr vdd 0
xhost vhost vddr hostout pb_host
vmib hostout ibias 0
vcmsrc vcm 0 {VCM}

* en rises at 10 us
venin enin 0 pwl(0 {{vdd}} 10u {{vdd}} 10.1u 0)
xen enin en vddr pb_en_driver

* differential 1 kHz sine from 400 us, through 1 MOhm
vinp sp 0 sin({{vic}} {{amplitude/2}} 1k 400u)
vinn sn 0 sin({{vic}} {{-amplitude/2}} 1k 400u)
rinp sp ip 1meg
rinn sn in 1meg

{buffer}

* 10 pF sampling capacitors
xloadp outp pb_load
xloadn outn pb_load
""" + control("save outp outn sp sn\n" + "\n".join(lines))
