from . import schedule

# ps_seq output ports of ps_analog, and the model's command inputs
SEQUENCER_PORTS = ("a_hi_set", "a_hi_clr", "a_lo_set", "a_lo_clr", "b_hi_on", "b_lo_on")
MODEL_PORTS = ("a_hi_on", "a_lo_on", "b_hi_on", "b_lo_on")
RAILS = "v9 v7 v4 v5 v2 vdd"
START_S = 60e-9          # first break of the burst
SETTLE_S = 40e-9         # record after the last make
STEP_S = 0.05e-9

SUPPLIES = """* SUPPLIES
vvdd src_vdd 0 {vdd}
vv9 src_v9 0 {v9}
vv7 src_v7 0 {v9-d7}
vv4 src_v4 0 {v9-d4}
vv5 src_v5 0 {v5}
vv2 src_v2 0 {v2}
xfeed_vdd src_vdd vdd rail_feed
xfeed_v9 src_v9 v9 rail_feed
xfeed_v7 src_v7 v7 rail_feed
xfeed_v4 src_v4 v4 rail_feed
xfeed_v5 src_v5 v5 rail_feed
xfeed_v2 src_v2 v2 rail_feed
"""

RECORD = ("v(outa) v(outb) v(v9) v(v7) v(v4) v(v5) v(v2) v(vdd) "
          "i(vvdd) i(vv9) i(vv7) i(vv4) i(vv5) i(vv2)")


def stop_s():
    return START_S + schedule.LENGTH * schedule.CLOCK_S + SETTLE_S


def command_sources(commands, node):
    """PWL sources of the commands, each through 50 Ohm into node(name)."""
    lines = []
    for name, points in commands.items():
        lines.append(f"v{name} src_{name} 0 {schedule.spice(points)}")
        lines.append(f"r{name} src_{name} {node(name)} 50")
    return "\n".join(lines) + "\n"


def transistor_burst(header, netlist, root, vdd):
    commands = schedule.commands(START_S, vdd, levels=False)
    return f"""plate-swing burst on transistors from the switch schedule
.include {header}
.include {netlist}
.include {root}/spice/ps_analog.spice
.include {root}/benches/common.spice

{SUPPLIES}
* COMMANDS
{command_sources(commands, lambda name: "seq_" + name)}
* The bias is enabled and the macro awake throughout, with its clock held low.
rbias_en src_vdd seq_bias_en 50
ren src_vdd en 50
rrst src_vdd rst_n 50
rclk clk 0 50
rfire fire 0 50
rready seq_ready 0 50
rclear seq_wake_clear 0 50

* MACRO AND LOAD
xana clk rst_n en fire ready outa outb vdd 0 v9 v7 v4 v5 v2
+ gclk wake seq_a_hi_set seq_a_hi_clr seq_a_lo_set seq_a_lo_clr seq_b_hi_on seq_b_lo_on
+ seq_bias_en seq_ready seq_wake_clear ps_analog
xload outa outb transducer
cready ready 0 5f

* REST STATE
* A_HI off and A_LO on, as the refresh leaves the top latches.
.ic v(xana.xls_a_hi.qb)={{v9}} v(xana.xls_a_hi.q)={{v9-d4}}
.ic v(xana.xls_a_lo.qb)={{v9-d4}} v(xana.xls_a_lo.q)={{v9}}

.control
save v(outa) v(outb) v(v9) v(v7) v(v4) v(v5) v(v2) v(vdd) i(vvdd) i(vv9) i(vv7) i(vv4) i(vv5) i(vv2)
+ v(xana.gate_a_hi) v(xana.gate_a_lo) v(xana.gate_b_hi) v(xana.gate_b_lo)
tran {STEP_S:.4g} {stop_s():.6g}
write transistors.raw {RECORD}
+ v(xana.gate_a_hi) v(xana.gate_a_lo) v(xana.gate_b_hi) v(xana.gate_b_lo)
.endc
.end
"""


def model_instance(constants):
    parameters = " ".join(f"{name}={value:.6g}" for name, value in constants.items())
    return (f"nmodel outa outb v9 v7 v4 v5 v2 vdd 0 a_hi_on a_lo_on b_hi_on b_lo_on bias_en plate_swing_model\n"
            f".model plate_swing_model plate_swing {parameters}\n")


def model_burst(osdi, root, parameters, constants, commands, stop, step=STEP_S, maximum=None,
                record=RECORD + " v(a_hi_on) v(a_lo_on) v(b_hi_on) v(b_lo_on)", raw="model.raw",
                title="plate-swing burst on the model"):
    """Deck of the model on the given commands. Without a bias_en command the bias is on throughout."""
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    bias = "" if "bias_en" in commands else "rbias_en src_vdd bias_en 50\n"
    limit = f" 0 {maximum:.4g}" if maximum else ""
    return f"""{title}
.include {root}/benches/common.spice
.param {values}

{SUPPLIES}
* COMMANDS
{command_sources(commands, lambda name: name)}{bias}
* MODEL AND LOAD
{model_instance(constants)}
xload outa outb transducer

.control
pre_osdi {osdi}
tran {step:.4g} {stop:.6g}{limit}
write {raw} {record}
.endc
.end
"""


DRIVES = (1.0, 0.8, 0.6, 0.45)      # gate drive of the on-resistance runs, share of the full drive
# A_LO and B_HI turn on with their source still on the body's rail and reach their other rail
# only at full drive, so their biased runs stay near full drive, where the linear body effect holds.
BIASED_DRIVES = (1.0, 0.9)

# Per run: switch, ps_sw_a or ps_sw_b copy with the switch on at drive f, the current source
# that forces 1 mA through it, the gate voltage, and its gate-source, drain-source and
# source-body voltages, and the drives. A_LO and B_HI also run with their source on the body's rail.
SWITCH_RUNS = {
    "a_hi": ("a_hi", "{g} t9 {o} t9 t7 {o} t9 0 ps_sw_a", "{o} 0 1m", "{{v9-{f}*d4}}",
             "v(t9) - v({n})", "v(t9) - v({o})", "0", DRIVES),
    "a_lo": ("a_lo", "t9 {g} {o} t9 t7 {o} t9 0 ps_sw_a", "0 {o} 1m", "{{v9-d7-{f}*(d4-d7)}}",
             "v({o}) - v({n})", "v({o}) - v(t7)", "v(t9) - v({o})", BIASED_DRIVES),
    "a_lo_unbiased": ("a_lo", "t9 {g} {o} t9 t9 {o} t9 0 ps_sw_a", "0 {o} 1m", "{{v9-{f}*d4}}",
                      "v({o}) - v({n})", "v({o}) - v(t9)", "0", DRIVES),
    "b_hi": ("b_hi", "{g} 0 {o} t2 0 {o} 0 ps_sw_b", "{o} 0 1m", "{{v2+{f}*(v5-v2)}}",
             "v({n}) - v({o})", "v(t2) - v({o})", "v({o})", BIASED_DRIVES),
    "b_hi_unbiased": ("b_hi", "{g} 0 {o} 0 0 {o} 0 ps_sw_b", "0 {o} 1m", "{{{f}*v5}}",
                      "v({n})", "v({o})", "0", DRIVES),
    "b_lo": ("b_lo", "0 {g} {o} t2 0 {o} 0 ps_sw_b", "0 {o} 1m", "{{{f}*v5}}",
             "v({n})", "v({o})", "0", DRIVES),
}


def switches(header, netlist):
    copies = []
    figures = []
    for name, (_, ports, force, gate, vgs, vds, vsb, drives) in SWITCH_RUNS.items():
        for index, drive in enumerate(drives):
            out = f"{name}_{index}"
            node = f"gate_{out}"
            copies.append(f"v{node} {node} 0 {gate.format(f=drive)}")
            copies.append(f"x{out} " + ports.format(g=node, o=out))
            copies.append(f"i{out} " + force.format(o=out))
            figures.append(f"let r_{out} = ({vds.format(o=out)}) / 1m")
            figures.append(f"let vgs_{out} = {vgs.format(n=node, o=out)}")
            figures.append(f"let vsb_{out} = {vsb.format(o=out)}")
            figures.append(f"print r_{out} vgs_{out} vsb_{out}")
    copies = "\n".join(copies)
    figures = "\n".join(figures)
    return f"""plate-swing switches: on-resistance over the gate drive, bleeders, decoupling unit
.include {header}
.include {netlist}

* RAILS
vt9 t9 0 {{v9}}
vt7 t7 0 {{v9-d7}}
vt2 t2 0 {{v2}}

* ON-RESISTANCE
* One switch on in each copy, 1 mA through it, its bleeder shorted by rb on out.
{copies}

* BLEEDERS
* Both switches off, 100 uA into out.
xbleed_a t9 t9 bleed_a t9 t7 t7 t9 0 ps_sw_a
ibleed_a 0 bleed_a 100u
xbleed_b 0 0 bleed_b t2 0 0 0 ps_sw_b
ibleed_b 0 bleed_b 100u

* OUTPUT CAPACITANCE
* Both switches off, out held at mid-swing, each gate held by its own source.
vout_a out_a 0 dc {{v9-d7/2}} ac 1
vgate_a_hi gate_a_hi 0 {{v9}}
vgate_a_lo gate_a_lo 0 {{v9}}
xout_a gate_a_hi gate_a_lo out_a t9 t7 t7 t9 0 ps_sw_a
vout_b out_b 0 dc {{v2/2}} ac 1
vgate_b_hi gate_b_hi 0 0
vgate_b_lo gate_b_lo 0 0
xout_b gate_b_hi gate_b_lo out_b t2 0 0 0 ps_sw_b

* GATE CAPACITANCE
* Each switch off and fully on, its out on the rail that it switches to.
vcap_a_hi_off cap_a_hi_off 0 dc {{v9}} ac 1
vcap_a_hi_on cap_a_hi_on 0 dc {{v9-d4}} ac 1
xcap_a_hi_off cap_a_hi_off t9 t9 t9 t7 t9 t9 0 ps_sw_a
xcap_a_hi_on cap_a_hi_on t9 t9 t9 t7 t9 t9 0 ps_sw_a
vcap_a_lo_off cap_a_lo_off 0 dc {{v9}} ac 1
vcap_a_lo_on cap_a_lo_on 0 dc {{v9-d4}} ac 1
xcap_a_lo_off t9 cap_a_lo_off t7 t9 t7 t7 t9 0 ps_sw_a
xcap_a_lo_on t9 cap_a_lo_on t7 t9 t7 t7 t9 0 ps_sw_a
vcap_b_hi_off cap_b_hi_off 0 dc 0 ac 1
vcap_b_hi_on cap_b_hi_on 0 dc {{v5}} ac 1
xcap_b_hi_off cap_b_hi_off 0 t2 t2 0 t2 0 ps_sw_b
xcap_b_hi_on cap_b_hi_on 0 t2 t2 0 t2 0 ps_sw_b
vcap_b_lo_off cap_b_lo_off 0 dc 0 ac 1
vcap_b_lo_on cap_b_lo_on 0 dc {{v5}} ac 1
xcap_b_lo_off 0 cap_b_lo_off 0 t2 0 0 0 ps_sw_b
xcap_b_lo_on 0 cap_b_lo_on 0 t2 0 0 0 ps_sw_b

* DECOUPLING UNITS
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
vvpp_unit vpp_unit 0 dc 0 ac 1
xvpp_unit vpp_unit 0 0 sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2_noshield
vmos_unit mos_unit 0 dc {{v9-d4}} ac 1
xmos_unit 0 mos_unit 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1

.control
op
{figures}
let r_bleed_a = (v(bleed_a) - v(t7)) / 100u
let r_bleed_b = v(bleed_b) / 100u
print r_bleed_a r_bleed_b
ac lin 1 10meg 10meg
let c_unit = abs(imag(i(vunit))) / (2 * pi * 10meg)
let c_vpp_unit = abs(imag(i(vvpp_unit))) / (2 * pi * 10meg)
let c_mos_unit = abs(imag(i(vmos_unit))) / (2 * pi * 10meg)
let c_sw_a = abs(imag(i(vout_a))) / (2 * pi * 10meg)
let c_sw_b = abs(imag(i(vout_b))) / (2 * pi * 10meg)
print c_unit c_vpp_unit c_mos_unit c_sw_a c_sw_b
let cgd_a_hi = abs(imag(i(vgate_a_hi))) / (2 * pi * 10meg)
let cgd_a_lo = abs(imag(i(vgate_a_lo))) / (2 * pi * 10meg)
let cgd_b_hi = abs(imag(i(vgate_b_hi))) / (2 * pi * 10meg)
let cgd_b_lo = abs(imag(i(vgate_b_lo))) / (2 * pi * 10meg)
print cgd_a_hi cgd_a_lo cgd_b_hi cgd_b_lo
let c_off_a_hi = abs(imag(i(vcap_a_hi_off))) / (2 * pi * 10meg)
let c_on_a_hi = abs(imag(i(vcap_a_hi_on))) / (2 * pi * 10meg)
let c_off_a_lo = abs(imag(i(vcap_a_lo_off))) / (2 * pi * 10meg)
let c_on_a_lo = abs(imag(i(vcap_a_lo_on))) / (2 * pi * 10meg)
let c_off_b_hi = abs(imag(i(vcap_b_hi_off))) / (2 * pi * 10meg)
let c_on_b_hi = abs(imag(i(vcap_b_hi_on))) / (2 * pi * 10meg)
let c_off_b_lo = abs(imag(i(vcap_b_lo_off))) / (2 * pi * 10meg)
let c_on_b_lo = abs(imag(i(vcap_b_lo_on))) / (2 * pi * 10meg)
print c_off_a_hi c_on_a_hi c_off_a_lo c_on_a_lo c_off_b_hi c_on_b_hi c_off_b_lo c_on_b_lo
.endc
.end
"""


SHIFTER_TIMES = {          # command edges of the shifter run, in s
    "a_hi_set": 20e-9, "a_hi_clr": 80e-9, "a_lo_clr": 140e-9, "a_lo_set": 200e-9,
    "b_hi_make": 20e-9, "b_hi_break": 80e-9, "b_lo_break": 140e-9, "b_lo_make": 200e-9,
}
SHIFTER_STOP_S = 260e-9
PULSE_S = 10e-9


def buffers(*names):
    """The kit output buffers of ps_analog with their wiring, from seq_NAME to NAME."""
    return "".join(f"xb_{name} seq_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2\ncw_{name} {name} 0 15f\n"
                   for name in names)


def shifters(header, netlist, root):
    t = SHIFTER_TIMES
    pulse = lambda at: f"pwl(0 0 {at:.6g} 0 {at + 0.2e-9:.6g} {{vdd}} {at + PULSE_S:.6g} {{vdd}} {at + PULSE_S + 0.2e-9:.6g} 0)"
    return f"""plate-swing shifters from the sequencer's buffers into their switch gates, with the bias
.include {header}
.include {netlist}
.include {root}/benches/common.spice

* RAILS
vvdd src_vdd 0 {{vdd}}
vbias src_bias 0 {{vdd}}
vv9 src_v9 0 {{v9}}
vv7 src_v7 0 {{v9-d7}}
vv4 src_v4 0 {{v9-d4}}
vv5 src_v5 0 {{v5}}
vv2 src_v2 0 {{v2}}
xfeed_vdd src_vdd vdd rail_feed
xfeed_bias src_bias vdd_bias rail_feed
xfeed_v9 src_v9 v9 rail_feed
xfeed_v7 src_v7 v7 rail_feed
xfeed_v4 src_v4 v4 rail_feed
xfeed_v5 src_v5 v5 rail_feed
xfeed_v2 src_v2 v2 rail_feed

* BIAS
ren vdd_bias bias_en 50
xbias bias_en iref0 iref1 vdd_bias 0 ps_bias
cw_iref0 iref0 0 20f
cw_iref1 iref1 0 20f

* TOP SHIFTERS
vset_hi src_set_hi 0 {pulse(t["a_hi_set"])}
vclr_hi src_clr_hi 0 {pulse(t["a_hi_clr"])}
vset_lo src_set_lo 0 {pulse(t["a_lo_set"])}
vclr_lo src_clr_lo 0 {pulse(t["a_lo_clr"])}
rset_hi src_set_hi seq_set_hi 50
rclr_hi src_clr_hi seq_clr_hi 50
rset_lo src_set_lo seq_set_lo 50
rclr_lo src_clr_lo seq_clr_lo 50
{buffers("set_hi", "clr_hi", "set_lo", "clr_lo")}* The pulse current is read at the shifters' own ground.
vground_top ground_top 0 0
xls_a_hi set_hi clr_hi iref0 v9 gate_a_hi v9 v4 vdd ground_top ps_ls_top
xls_a_lo set_lo clr_lo iref1 v4 gate_a_lo v9 v4 vdd ground_top ps_ls_top
cw_gate_a_hi gate_a_hi 0 60f
cw_gate_a_lo gate_a_lo 0 60f
* Each gate drives its own switch, whose out sits on that switch's source rail.
xload_a_hi gate_a_hi v9 v9 v9 v7 v9 v9 0 ps_sw_a
xload_a_lo v9 gate_a_lo v7 v9 v7 v7 v9 0 ps_sw_a
.ic v(xls_a_hi.qb)={{v9}} v(xls_a_hi.q)={{v9-d4}}
.ic v(xls_a_lo.qb)={{v9-d4}} v(xls_a_lo.q)={{v9}}

* BOTTOM SHIFTERS
vin_b_hi src_in_b_hi 0 pwl(0 0 {t["b_hi_make"]:.6g} 0 {t["b_hi_make"] + 0.2e-9:.6g} {{vdd}} {t["b_hi_break"]:.6g} {{vdd}} {t["b_hi_break"] + 0.2e-9:.6g} 0)
vin_b_lo src_in_b_lo 0 pwl(0 {{vdd}} {t["b_lo_break"]:.6g} {{vdd}} {t["b_lo_break"] + 0.2e-9:.6g} 0 {t["b_lo_make"]:.6g} 0 {t["b_lo_make"] + 0.2e-9:.6g} {{vdd}})
rin_b_hi src_in_b_hi seq_in_b_hi 50
rin_b_lo src_in_b_lo seq_in_b_lo 50
{buffers("in_b_hi", "in_b_lo")}xls_b_hi in_b_hi gate_b_hi v5 vdd 0 ps_ls_bot
xls_b_lo in_b_lo gate_b_lo v5 vdd 0 ps_ls_bot
cw_gate_b_hi gate_b_hi 0 60f
cw_gate_b_lo gate_b_lo 0 60f
xload_b_hi gate_b_hi 0 v2 v2 0 v2 0 ps_sw_b
xload_b_lo 0 gate_b_lo 0 v2 0 0 0 ps_sw_b

.control
save v(seq_set_hi) v(seq_clr_hi) v(seq_set_lo) v(seq_clr_lo) v(seq_in_b_hi) v(seq_in_b_lo)
+ v(gate_a_hi) v(gate_a_lo) v(gate_b_hi) v(gate_b_lo) v(v9) v(v4) v(v5) v(vdd)
+ i(vv9) i(vv4) i(vv5) i(vbias) i(vground_top)
tran 0.02n {SHIFTER_STOP_S:.6g}
write shifters.raw v(seq_set_hi) v(seq_clr_hi) v(seq_set_lo) v(seq_clr_lo) v(seq_in_b_hi) v(seq_in_b_lo)
+ v(gate_a_hi) v(gate_a_lo) v(gate_b_hi) v(gate_b_lo) v(v9) v(v4) v(v5) v(vdd)
+ i(vv9) i(vv4) i(vv5) i(vbias) i(vground_top)
.endc
.end
"""
