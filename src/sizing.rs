//! Hand sizing of the two-stage amplifier from the square-law fit, the load and the specification's rows.
//! Every count is chosen at the typical corner by the usual design equations; every corner is then predicted with
//! the same equations and a small-signal model of the nulled Miller amplifier, so that an unmet row shows before
//! anything is simulated. The counts feed the description directly.

use std::f64::consts::PI;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

use crate::complex::Complex;
use crate::config::{Design, InputError};
use crate::describe::{self, Cell, Counts, Kind, MIM_UNIT_NM, SEGMENT_NM};
use crate::fit::{CornerFit, Law, Table, SURFACE_POTENTIAL_V};
use crate::spec::Spec;
use crate::units::um;
use crate::ngspice;
use crate::views::netlist;

/// Reference current at the typical corner, before the budget is spread over the corners.
const REFERENCE_UA: f64 = 5.0;
/// Overdrive of the NMOS mirror units (MB2, M5, M7, MB5) at the typical corner.
const MIRROR_VOV_V: f64 = 0.15;
/// Overdrive of the input pair at the typical corner.
const PAIR_VOV_V: f64 = 0.15;
/// Overdrive of the PMOS load; M6 and the replica MB3 run at its current density.
const LOAD_VOV_V: f64 = 0.25;
/// Overdrive of MB4, the diode that sets Mz's gate.
const ZDIODE_VOV_V: f64 = 0.2;
/// gm6 over gm1, for the second pole against the nulling resistor.
const GM_RATIO: f64 = 1.8;
/// Share of the supply limit left unspent at the worst corner.
const BUDGET_MARGIN: f64 = 0.05;
/// Phase margin above the specification's that the chosen Cc keeps at every corner.
const PM_MARGIN_DEG: f64 = 15.0;
/// Slew that Cc must leave at every corner.
const SLEW_TARGET_VUS: f64 = 7.0;
/// Power-down switches, pull-ups, the clamp and the inverter: one unit each.
const SWITCH_UNITS: u32 = 1;

/// The first-stage output node's capacitance, the mirror node's and INN's, in farads.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NodeCaps {
    pub first_f: f64,
    pub mirror_f: f64,
    /// M1's gate and S1's terminal, without Cs.
    pub inn_f: f64,
}

/// What the equations give at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub corner: String,
    pub reference_ua: f64,
    pub tail_ua: f64,
    pub sink_ua: f64,
    pub idd_ua: f64,
    pub gm1_us: f64,
    pub gm3_us: f64,
    pub gm6_us: f64,
    pub gain_db: f64,
    pub cc_pf: f64,
    pub ugbw_mhz: f64,
    pub rhp_zero_mhz: f64,
    pub inv_gm6_kohm: f64,
    pub rz_target_kohm: f64,
    pub rz_kohm: f64,
    pub caps: NodeCaps,
    pub pm_deg: f64,
    pub slew_vus: f64,
    pub tail_headroom_v: f64,
    pub zsink_vds_v: f64,
    pub zsink_vdsat_v: f64,
    pub pm_cc_quarter_deg: f64,
    pub pm_mz_short_deg: f64,
    pub gain_tail_half_db: f64,
    pub az: AutoZero,
    /// The auto-zero loop's crossing, its margin, and the phase that the lag-lead costs there.
    pub az_crossing_mhz: f64,
    pub az_pm_deg: f64,
    pub az_cost_deg: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Sizing {
    pub counts: Counts,
    pub cload_pf: f64,
    pub corners: Vec<Prediction>,
    /// Worst-corner over typical reference current, from which the typical budget was set.
    pub spread: f64,
    pub budget_ua: f64,
    /// The node capacitances, estimated from the counts, that Cc was chosen with, corner by corner.
    pub estimated: Vec<NodeCaps>,
}

fn beta(law: &Law, units: u32) -> f64 {
    law.kprime_ua_v2 * 1e-6 * units as f64
}

/// Overdrive of `units` carrying `amps` in saturation.
fn overdrive(law: &Law, units: u32, amps: f64) -> f64 {
    (2.0 * amps / beta(law, units)).sqrt()
}

fn gm(law: &Law, units: u32, amps: f64) -> f64 {
    (2.0 * beta(law, units) * amps).sqrt()
}

/// Threshold with the source `vsb` above the bulk.
fn threshold(law: &Law, vsb: f64) -> f64 {
    law.vth_v + law.gamma_sqrt_v * ((SURFACE_POTENTIAL_V + vsb.max(0.0)).sqrt() - SURFACE_POTENTIAL_V.sqrt())
}

/// Even count of at least 4 that gives at most `vov` at `amps`.
fn even_count(law: &Law, amps: f64, vov: f64) -> u32 {
    let units = (2.0 * amps / (law.kprime_ua_v2 * 1e-6 * vov * vov)).ceil() as u32;
    (units.max(4) + 1) / 2 * 2
}

/// Reference current of MB1 (segments in series, through the PD switch) into the diode MB2, by bisection.
fn reference_current(c: &CornerFit, vdd: f64, counts: &Counts) -> f64 {
    let r = counts.segments as f64 * c.segment_kohm * 1e3;
    let switch_ohm = 1.0 / (beta(&c.pfet, counts.switch) * (vdd - c.pfet.vth_v));
    let (mut lo, mut hi) = (0.0, vdd / r);
    for _ in 0..100 {
        let i = 0.5 * (lo + hi);
        let vgs = c.nfet.vth_v + overdrive(&c.nfet, counts.reference, i);
        if vdd - i * (r + switch_ohm) - vgs > 0.0 {
            lo = i;
        } else {
            hi = i;
        }
    }
    0.5 * (lo + hi)
}

/// Small-signal open-loop response of the nulled Miller amplifier at `f` Hz: first stage gm1 into G1, C1 with the
/// mirror's pole on half the signal, Mz (rz, zero for a short) and Cc to OUT, second stage gm6 into G2, CL.
#[derive(Clone, Copy, Debug)]
pub struct SmallSignal {
    pub gm1: f64,
    pub gm3: f64,
    pub g1: f64,
    pub c1: f64,
    pub cm: f64,
    pub gm6: f64,
    pub g2: f64,
    pub cl: f64,
    pub cc: f64,
    pub rz: f64,
}

impl SmallSignal {
    /// OUT over the differential input.
    fn response(&self, f: f64) -> Complex {
        let s = Complex(0.0, 2.0 * PI * f);
        let real = |x: f64| Complex(x, 0.0);
        // Current that the pair pulls from X: half direct, half through the mirror's pole.
        let mirror = real(1.0).div(real(1.0).add(s.mul(real(self.cm / self.gm3))));
        let drive = real(self.gm1 / 2.0).mul(real(1.0).add(mirror));
        // Nodes X and OUT, with the node between Mz and Cc eliminated: Mz and Cc in series as one admittance.
        let zc = real(1.0).div(s.mul(real(self.cc)));
        let y_series = real(1.0).div(zc.add(real(self.rz)));
        let y11 = real(self.g1).add(s.mul(real(self.c1))).add(y_series);
        let y12 = real(0.0).sub(y_series);
        let y21 = real(self.gm6).sub(y_series);
        let y22 = real(self.g2).add(s.mul(real(self.cl))).add(y_series);
        // y11 vx + y12 vo = -drive; y21 vx + y22 vo = 0
        let det = y11.mul(y22).sub(y12.mul(y21));
        let vx = real(0.0).sub(drive).mul(y22).div(det);
        real(0.0).sub(y21).mul(vx).div(y22)
    }

    pub fn dc_gain_db(&self) -> f64 {
        20.0 * self.response(1e-3).abs().log10()
    }

    /// Unity-gain frequency in Hz and the phase margin in degrees, from a log sweep with the phase unwrapped.
    pub fn unity_and_margin(&self) -> Option<(f64, f64)> {
        unity_and_margin(|f| self.response(f))
    }
}

/// The first fall of |gain| through 1 on a log sweep from 1 mHz to 1 GHz, in Hz, and 180 degrees plus its phase there,
/// unwrapped from 1 mHz.
pub fn unity_and_margin(gain: impl Fn(f64) -> Complex) -> Option<(f64, f64)> {
    let mut phase = gain(1e-3).arg();
    let mut previous: (f64, Complex) = (1e-3, gain(1e-3));
    for step in 1..=1200 {
        let f = 1e-3 * 10f64.powf(step as f64 / 100.0);
        let h = gain(f);
        let mut delta = h.arg() - previous.1.arg();
        while delta > PI {
            delta -= 2.0 * PI;
        }
        while delta < -PI {
            delta += 2.0 * PI;
        }
        let next_phase = phase + delta;
        if previous.1.abs() >= 1.0 && h.abs() < 1.0 {
            let t = (previous.1.abs().log10()) / (previous.1.abs().log10() - h.abs().log10());
            let fu = 10f64.powf(previous.0.log10() + t * (f.log10() - previous.0.log10()));
            let at = phase + t * delta;
            return Some((fu, 180.0 + at.to_degrees()));
        }
        phase = next_phase;
        previous = (f, h);
    }
    None
}

/// The auto-zero phase's network as wired: S1 from OUT to INN, INN's own capacitance to ground, and Cs from INN to
/// its far plate, which S2 returns to VREF. Without `cin` it is a lag-lead, a pole at 1/(2 pi (R1 + R2) Cs) and a
/// zero at 1/(2 pi R2 Cs).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct AutoZero {
    pub r1: f64,
    pub r2: f64,
    pub cs: f64,
    pub cin: f64,
}

impl AutoZero {
    /// INN over OUT at `f` Hz.
    pub fn transfer(&self, f: f64) -> Complex {
        let s = Complex(0.0, 2.0 * PI * f);
        let one = Complex(1.0, 0.0);
        let plate = one.div(Complex(self.r2, 0.0).add(one.div(s.mul(Complex(self.cs, 0.0)))));
        let y_inn = s.mul(Complex(self.cin, 0.0)).add(plate);
        one.div(one.add(Complex(self.r1, 0.0).mul(y_inn)))
    }

    pub fn pole_hz(&self) -> f64 {
        1.0 / (2.0 * PI * (self.r1 + self.r2) * self.cs)
    }

    pub fn zero_hz(&self) -> f64 {
        1.0 / (2.0 * PI * self.r2 * self.cs)
    }

    /// The loop through `amplifier` (OUT over the differential input) and the network: its crossing in Hz, its
    /// margin, and the phase that the network costs at that crossing, in degrees.
    pub fn loop_margin(&self, amplifier: impl Fn(f64) -> Complex) -> Option<(f64, f64, f64)> {
        let (crossing, pm) = unity_and_margin(|f| amplifier(f).mul(self.transfer(f)))?;
        Some((crossing, pm, -self.transfer(crossing).arg().to_degrees()))
    }
}

/// On-resistance of a transmission gate of `half` units a side with both terminals at `v`, in triode at VDS = 0:
/// the NMOS's source above VSS and the PMOS's below VDD, each with its body effect.
pub fn switch_ohm(c: &CornerFit, vdd: f64, v: f64, half: u32) -> f64 {
    let (n, p) = (&c.nfet, &c.pfet);
    let g_n = beta(n, half) * (vdd - v - threshold(n, v)).max(0.0);
    let g_p = beta(p, half) * (v - threshold(p, vdd - v)).max(0.0);
    1.0 / (g_n + g_p)
}

/// The capacitance that S1 puts on INN, from the fit's unit capacitances: each half's drain and half its gate, since
/// a conducting channel splits between its ends, and both junctions of each dummy on that side.
pub fn switch_side_f(c: &CornerFit) -> f64 {
    let (half, dummy) = (describe::prims::SWITCH_HALF_UNITS as f64, describe::prims::SWITCH_DUMMY_UNITS as f64);
    let junctions = c.nfet.cdrain_ff + c.pfet.cdrain_ff;
    (half * (junctions + 0.5 * (c.nfet.cgg_ff + c.pfet.cgg_ff)) + 2.0 * dummy * junctions) * 1e-15
}

/// The node capacitances from the fit's unit capacitances: X holds M6's gate, the drains of M2, M4 and the pull-up,
/// and Mz's source; the mirror node holds the gates of M3 and M4 and the drains of M1, M3 and the pull-up; INN holds
/// M1's gate and S1's terminal.
pub fn estimated_caps(c: &CornerFit, counts: &Counts) -> NodeCaps {
    let (gate_p, drain_n, drain_p) = (c.pfet.cgg_ff, c.nfet.cdrain_ff, c.pfet.cdrain_ff);
    let first = counts.second as f64 * gate_p
        + counts.pair as f64 * drain_n
        + (counts.load + counts.switch) as f64 * drain_p
        + counts.nulling as f64 * drain_p;
    let mirror = 2.0 * counts.load as f64 * gate_p + counts.pair as f64 * drain_n + (counts.load + counts.switch) as f64 * drain_p;
    let inn = counts.pair as f64 * c.nfet.cgg_ff;
    NodeCaps { first_f: first * 1e-15, mirror_f: mirror * 1e-15, inn_f: inn * 1e-15 + switch_side_f(c) }
}

/// Every figure of one corner for the given counts; `caps` overrides the estimated node capacitances.
pub fn predict(c: &CornerFit, vdd: f64, cload_pf: f64, counts: &Counts, caps: Option<NodeCaps>) -> Prediction {
    let (n, p) = (&c.nfet, &c.pfet);
    let reference = reference_current(c, vdd, counts);
    let per_unit = reference / counts.reference as f64;
    let tail = per_unit * counts.tail as f64;
    let sink = per_unit * counts.sink as f64;
    let stack = per_unit * counts.zsink as f64;
    let idd = reference + tail + sink + stack;

    // First stage
    let branch = tail / 2.0;
    let gm1 = gm(n, counts.pair, branch);
    let gm3 = gm(p, counts.load, branch);
    let g1 = (n.lambda_per_v + p.lambda_per_v) * branch;
    // Second stage
    let gm6 = gm(p, counts.second, sink);
    let g2 = (n.lambda_per_v + p.lambda_per_v) * sink;

    // Mz: triode at its diode's gate drive, its source at X and MB4's at the replica's drain
    let vsg_replica = p.vth_v + overdrive(p, counts.replica, stack);
    let vsg_second = p.vth_v + overdrive(p, counts.second, sink);
    let vt_zdiode = threshold(p, vsg_replica);
    let zbias = vdd - vsg_replica - vt_zdiode - overdrive(p, counts.zdiode, stack);
    let vt_nulling = threshold(p, vsg_second);
    let drive = (vdd - vsg_second) - zbias - vt_nulling;
    let rz = if drive > 0.0 { 1.0 / (beta(p, counts.nulling) * drive) } else { f64::INFINITY };

    let cc = counts.cc as f64 * c.mim_ff * 1e-15;
    let cl = cload_pf * 1e-12;
    let caps = caps.unwrap_or_else(|| estimated_caps(c, counts));
    let model = SmallSignal { gm1, gm3, g1, c1: caps.first_f, cm: caps.mirror_f, gm6, g2, cl, cc, rz };
    let (fu, pm) = model.unity_and_margin().unwrap_or((f64::NAN, f64::NAN));

    // Planted faults
    let quarter = SmallSignal { cc: (counts.cc / 4) as f64 * c.mim_ff * 1e-15, ..model };
    let short = SmallSignal { rz: 1e-3, ..model };
    let half_branch = per_unit * (counts.tail / 2) as f64 / 2.0;
    let half = SmallSignal { gm1: gm(n, counts.pair, half_branch), gm3: gm(p, counts.load, half_branch), g1: (n.lambda_per_v + p.lambda_per_v) * half_branch, ..model };

    // Auto-zero loop: S1 at INN and S2 at VREF, both near mid-supply
    let vref = vdd / 2.0;
    let az = AutoZero {
        r1: switch_ohm(c, vdd, vref, describe::prims::SWITCH_HALF_UNITS),
        r2: switch_ohm(c, vdd, vref, describe::prims::SWITCH_HALF_UNITS),
        cs: counts.cs as f64 * c.mim_ff * 1e-15,
        cin: caps.inn_f,
    };
    let (az_crossing, az_pm, az_cost) = az.loop_margin(|f| model.response(f)).unwrap_or((f64::NAN, f64::NAN, f64::NAN));

    // Headroom: the pair's source at VIN = 1.65 V less its gate-source voltage with the body effect
    let vin = vdd / 2.0;
    let mut vs = vin - n.vth_v;
    for _ in 0..50 {
        vs = vin - threshold(n, vs) - overdrive(n, counts.pair, branch);
    }
    let vdsat_tail = overdrive(n, counts.tail, tail);

    Prediction {
        corner: c.name.clone(),
        reference_ua: reference * 1e6,
        tail_ua: tail * 1e6,
        sink_ua: sink * 1e6,
        idd_ua: idd * 1e6,
        gm1_us: gm1 * 1e6,
        gm3_us: gm3 * 1e6,
        gm6_us: gm6 * 1e6,
        gain_db: model.dc_gain_db(),
        cc_pf: cc * 1e12,
        ugbw_mhz: fu / 1e6,
        rhp_zero_mhz: gm6 / (2.0 * PI * cc) / 1e6,
        inv_gm6_kohm: 1.0 / gm6 / 1e3,
        rz_target_kohm: (1.0 + cl / cc) / gm6 / 1e3,
        rz_kohm: rz / 1e3,
        caps,
        pm_deg: pm,
        slew_vus: (tail / cc).min(sink / (cc + cl)) * 1e-6,
        tail_headroom_v: vs - vdsat_tail,
        zsink_vds_v: zbias,
        zsink_vdsat_v: overdrive(n, counts.zsink, stack),
        pm_cc_quarter_deg: quarter.unity_and_margin().map(|x| x.1).unwrap_or(f64::NAN),
        pm_mz_short_deg: short.unity_and_margin().map(|x| x.1).unwrap_or(f64::NAN),
        gain_tail_half_db: half.dc_gain_db(),
        az,
        az_crossing_mhz: az_crossing / 1e6,
        az_pm_deg: az_pm,
        az_cost_deg: az_cost,
    }
}

/// A design can be sized only from a fit of its own unit transistor.
pub fn unit_matches(design: &Design, fit: &Table, source: &str) -> Result<(), InputError> {
    for (key, mine, fitted) in [("unit.w_um", design.unit.w_nm, fit.unit.w_nm), ("unit.l_um", design.unit.l_nm, fit.unit.l_nm)] {
        if mine != fitted {
            return Err(InputError {
                key: key.into(),
                value: um(mine),
                allowed: format!("{} um, the unit of the square-law fit {source} (`kedcol fit` fits another)", um(fitted)),
            });
        }
    }
    Ok(())
}

/// The ngspice vector of `parameter` of the transistor `device` in the instance `instance` of kedcol_amp (xbias or
/// xcore), at the operating point; none for a MiM or a resistor.
pub fn device_vector(instance: &str, device: &str, kind: Kind, parameter: &str) -> Option<String> {
    let model = match kind {
        Kind::Nfet => "msky130_fd_pr__nfet_g5v0d10v5",
        Kind::Pfet => "msky130_fd_pr__pfet_g5v0d10v5",
        Kind::Mim | Kind::Res => return None,
    };
    Some(format!("@m.xdut.{instance}.x{}.{model}[{parameter}]", device.to_lowercase()))
}

/// The ngspice expression of the capacitance that `cell`'s devices put on `net` at the operating point: a gate's
/// cgg, a drain's cdd and junction capbd, a source's css and capbs. The MiM and the resistor are left out, since
/// Cc is a branch of the model and no resistor touches either node.
fn node_expression(cell: &Cell, instance: &str, net: &str) -> String {
    let mut terms = Vec::new();
    for device in &cell.devices {
        for (terminal, parameters) in [("g", &["cgg"][..]), ("d", &["cdd", "capbd"][..]), ("s", &["css", "capbs"][..])] {
            if device.net(terminal) == Some(net) {
                terms.extend(parameters.iter().filter_map(|p| device_vector(instance, &device.name, device.kind, p)));
            }
        }
    }
    if terms.is_empty() {
        "0".into()
    } else {
        terms.join(" + ")
    }
}

/// A `.op` of kedcol_amp (the netlist `netlist`) as a follower at mid-supply at one corner, printing each
/// `name = expression` of `figures`.
pub fn follower_op_deck(title: &str, models: &str, netlist: &Path, temp: f64, vdd: f64, cload_pf: f64, figures: &[(&str, String)]) -> String {
    let mut lines = vec![
        format!("* {title}"),
        models.trim_end().to_string(),
        format!(".include \"{}\"", netlist.display()),
        format!(".temp {temp}"),
        ".options reltol=1e-4".into(),
        "Xdut vdd 0 inp out out pd kedcol_amp".into(),
        format!("Vdd vdd 0 {vdd}"),
        format!("Vinp inp 0 {}", vdd / 2.0),
        "Vpd pd 0 0".into(),
        format!("Cload out 0 {cload_pf}p"),
        ".control".into(),
        "set num_threads=1".into(),
        "op".into(),
    ];
    for (name, expression) in figures {
        lines.push(format!("let {name} = {expression}"));
        lines.push(format!("print {name}"));
    }
    lines.extend([".endc".to_string(), ".end".to_string(), String::new()]);
    lines.join("\n")
}

/// The `.op` deck that prints the capacitance of the first-stage output, of the mirror node and of INN in fF.
pub fn caps_deck(cells: &[Cell], models: &str, temp: f64, vdd: f64, cload_pf: f64) -> Result<String, String> {
    let core = describe::find(cells, "kedcol_core")?;
    let figures: Vec<(&str, String)> = [("c1_ff", "stage1"), ("cm_ff", "load"), ("cinn_ff", "INN")]
        .iter()
        .map(|(name, net)| (*name, format!("({}) * 1e15", node_expression(core, "xcore", net))))
        .collect();
    Ok(follower_op_deck("node capacitances of kedcol_amp from .op, written by kedcol size", models, Path::new("kedcol_amp.spice"), temp, vdd, cload_pf, &figures))
}

/// The node capacitances of the sized amplifier from a `.op` at each corner, each run in its own folder under `runs`.
pub fn measured_caps(sizing: &Sizing, unit: crate::config::Unit, spec: &Spec, fit: &Table, runs: &Path) -> Result<Vec<NodeCaps>, String> {
    let root = ngspice::pdk_root()?;
    let cells = describe::sized_cells(unit, &sizing.counts);
    let amp = describe::find(&cells, "kedcol_amp")?;
    let text = netlist::file(amp, &cells)?;
    let mut caps = Vec::new();
    for corner in &spec.corners {
        let c = fit.corner(&corner.name)?;
        let dir = runs.join(&corner.name);
        fs::create_dir_all(&dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
        fs::write(dir.join("kedcol_amp.spice"), &text).map_err(|e| format!("cannot write the netlist into {}: {e}", dir.display()))?;
        let models = ngspice::models(&root, &c.process, &c.res, &c.cap)?;
        let output = ngspice::run(&dir, "caps.sp", &caps_deck(&cells, &models, corner.temp, corner.vdd, sizing.cload_pf)?)
            .map_err(|e| format!("corner {}: {e}", corner.name))?;
        let first = ngspice::value(&output, "c1_ff")?;
        let mirror = ngspice::value(&output, "cm_ff")?;
        let inn = ngspice::value(&output, "cinn_ff")?;
        if !(first > 0.0 && mirror > 0.0 && inn > 0.0) {
            return Err(format!("corner {}: the .op gave node capacitances of {first}, {mirror} and {inn} fF", corner.name));
        }
        // S1 is not in kedcol_amp, so its side of INN comes from the fit.
        caps.push(NodeCaps { first_f: first * 1e-15, mirror_f: mirror * 1e-15, inn_f: inn * 1e-15 + switch_side_f(c) });
    }
    Ok(caps)
}

impl Sizing {
    /// The same counts predicted again with the node capacitances from `.op`, corner by corner.
    pub fn with_caps(&self, spec: &Spec, fit: &Table, caps: &[NodeCaps]) -> Result<Sizing, String> {
        if caps.len() != spec.corners.len() {
            return Err(format!("{} node capacitances for {} corners", caps.len(), spec.corners.len()));
        }
        let mut corners = Vec::new();
        for (corner, c) in spec.corners.iter().zip(caps) {
            corners.push(predict(fit.corner(&corner.name)?, corner.vdd, self.cload_pf, &self.counts, Some(*c)));
        }
        Ok(Sizing { corners, ..self.clone() })
    }
}

/// The sizing with every corner predicted again from the node capacitances of a `.op`, run in folders under `runs`.
pub fn size_with_op_caps(design: &Design, fit: &Table, spec: &Spec, runs: &Path) -> Result<Sizing, String> {
    let sizing = size(design, fit, spec)?;
    let caps = measured_caps(&sizing, design.unit, spec, fit, runs)?;
    sizing.with_caps(spec, fit, &caps)
}

/// Chooses every count at the typical corner and predicts every corner.
pub fn size(design: &Design, fit: &Table, spec: &Spec) -> Result<Sizing, String> {
    unit_matches(design, fit, "the square-law table").map_err(|e| e.to_string())?;
    if fit.segment_nm != SEGMENT_NM || fit.mim_nm != MIM_UNIT_NM {
        return Err("the fit's resistor segment or MiM unit is not the description's: run `make fit`".into());
    }
    if fit.surface_potential_v != SURFACE_POTENTIAL_V {
        return Err(format!("the fit's gamma goes with 2 phi_F = {} V, the sizing's body effect with {SURFACE_POTENTIAL_V} V", fit.surface_potential_v));
    }
    let typical = spec.typical()?;
    let tt = fit.corner(&typical.name)?;
    let vdd = typical.vdd;
    let (n, p) = (&tt.nfet, &tt.pfet);
    let pm_min = spec.min("phase_margin")?;
    let idd_max = spec.max("supply_current")?;

    // Reference branch
    let per_unit_target = 0.5 * n.kprime_ua_v2 * 1e-6 * MIRROR_VOV_V * MIRROR_VOV_V;
    let reference = ((REFERENCE_UA * 1e-6 / per_unit_target).round() as u32).max(1);
    let per_unit = REFERENCE_UA * 1e-6 / reference as f64;
    let vgs = n.vth_v + overdrive(n, reference, REFERENCE_UA * 1e-6);
    let segments = (((vdd - vgs) / (REFERENCE_UA * 1e-6) / (tt.segment_kohm * 1e3)).round() as u32).max(1);
    let mut counts = Counts {
        pair: 4,
        load: 4,
        tail: 1,
        second: 1,
        sink: 1,
        segments,
        reference,
        replica: 1,
        zdiode: 1,
        zsink: reference,
        nulling: 1,
        cc: 1,
        cs: ((describe::prims::CS_PF * 1e3 / tt.mim_ff).round() as u32).max(1),
        switch: SWITCH_UNITS,
    };

    // Budget over the reference's spread
    let nominal = reference_current(tt, vdd, &counts);
    let mut spread: f64 = 1.0;
    for corner in &spec.corners {
        spread = spread.max(reference_current(fit.corner(&corner.name)?, corner.vdd, &counts) / nominal);
    }
    let budget = idd_max * 1e-6 / spread * (1.0 - BUDGET_MARGIN);
    let mirror_units = ((budget / (nominal / reference as f64)).floor() as u32).saturating_sub(reference + counts.zsink);

    // Tail and sink: gm6/gm1 = 2 (I7/I5) Vov1/Vov6 at equal current density in M6 and M4. The tail is the count
    // nearest its share for which MB3 can run at M6's density in whole units: MB3 = 2 M4 MB5 / M5.
    let sink_per_tail = GM_RATIO * LOAD_VOV_V / (2.0 * PAIR_VOV_V);
    let share = mirror_units as f64 / (1.0 + sink_per_tail);
    let zsink = counts.zsink;
    let tail = (2..mirror_units)
        .filter(|&t| (2 * even_count(p, per_unit * t as f64 / 2.0, LOAD_VOV_V) * zsink) % t == 0)
        .min_by(|a, b| (*a as f64 - share).abs().total_cmp(&(*b as f64 - share).abs()))
        .ok_or_else(|| format!("no tail count up to {mirror_units} units gives MB3 a whole count"))?;
    counts.tail = tail;
    let branch = per_unit * tail as f64 / 2.0;
    counts.pair = even_count(n, branch, PAIR_VOV_V);
    counts.load = even_count(p, branch, LOAD_VOV_V);
    counts.replica = 2 * counts.load * zsink / tail;

    // M6 : M4 = 2 (M7 : M5) exactly, with M7 the largest count that fits the budget
    let mut sink = mirror_units.saturating_sub(tail);
    while sink > 0 && (2 * counts.load * sink) % tail != 0 {
        sink -= 1;
    }
    if sink == 0 {
        return Err(format!("no sink count balances a tail of {tail} within the budget"));
    }
    counts.sink = sink;
    counts.second = 2 * counts.load * sink / tail;

    // MB4 at its overdrive; Mz follows from the target resistance for each Cc
    let stack = per_unit * zsink as f64;
    counts.zdiode = ((2.0 * stack / (p.kprime_ua_v2 * 1e-6 * ZDIODE_VOV_V * ZDIODE_VOV_V)).round() as u32).max(1);

    // Cc: the least that keeps the crossing at or below the second pole that Mz cancels, so that the margin does not
    // rest on an exact cancellation, and keeps the margin and the slew at every corner; Mz is set for each candidate.
    let mut chosen = None;
    for cc in 1..=200u32 {
        counts.cc = cc;
        let gm6 = gm(p, counts.second, per_unit * sink as f64);
        let cc_f = cc as f64 * tt.mim_ff * 1e-15;
        let target = (1.0 + design.cload_pf * 1e-12 / cc_f) / gm6;
        let vov_zdiode = overdrive(p, counts.zdiode, stack);
        counts.nulling = ((1.0 / (beta(p, 1) * vov_zdiode * target)).round() as u32).max(1);
        let mut ok = true;
        for corner in &spec.corners {
            let predicted = predict(fit.corner(&corner.name)?, corner.vdd, design.cload_pf, &counts, None);
            let second_pole_mhz = predicted.gm6_us * 1e-6 / (2.0 * PI * design.cload_pf * 1e-12) / 1e6;
            if !(predicted.pm_deg >= pm_min + PM_MARGIN_DEG) || !(predicted.slew_vus >= SLEW_TARGET_VUS) || !(predicted.ugbw_mhz <= second_pole_mhz) {
                ok = false;
            }
        }
        if ok {
            chosen = Some(counts);
            break;
        }
    }
    let counts = chosen.ok_or_else(|| format!("no Cc up to 200 units keeps {} deg and {SLEW_TARGET_VUS} V/us at every corner", pm_min + PM_MARGIN_DEG))?;

    let mut corners = Vec::new();
    for corner in &spec.corners {
        corners.push(predict(fit.corner(&corner.name)?, corner.vdd, design.cload_pf, &counts, None));
    }
    let estimated = corners.iter().map(|p| p.caps).collect();
    Ok(Sizing { counts, cload_pf: design.cload_pf, corners, spread, budget_ua: budget * 1e6, estimated })
}

/// A row's worst prediction and whether it meets the specification.
fn unmet(spec: &Spec, row: &str, values: &[(String, f64)]) -> Result<Option<String>, String> {
    let r = spec.row(row)?;
    let mut lines = Vec::new();
    for (corner, v) in values {
        if let Some(min) = r.min {
            if !(*v >= min) {
                lines.push(format!("{row} unmet at {corner}: {v:.2} against min {min}, short by {:.2}", min - v));
            }
        }
        if let Some(max) = r.max {
            if !(*v <= max) {
                lines.push(format!("{row} unmet at {corner}: {v:.2} against max {max}, over by {:.2}", v - max));
            }
        }
    }
    Ok(if lines.is_empty() { None } else { Some(lines.join("\n")) })
}

impl Sizing {
    /// The sizing report, in Markdown.
    pub fn report(&self, spec: &Spec) -> Result<String, String> {
        let c = &self.counts;
        let mut out = String::new();
        let _ = writeln!(out, "# kedcol_amp: hand sizing\n");
        let _ = writeln!(out, "Written by `kedcol size` from the square-law fit and the specification; CL = {} pF.\n", self.cload_pf);
        let _ = writeln!(out, "## Counts\n");
        let _ = writeln!(out, "| device | role | count |\n|---|---|---|");
        for (device, role, count) in [
            ("M1, M2", "input pair, each", c.pair),
            ("M3, M4", "load, each", c.load),
            ("M5", "tail", c.tail),
            ("M6", "second stage", c.second),
            ("M7", "sink", c.sink),
            ("MB1", "reference resistor, segments in series", c.segments),
            ("MB2", "reference diode", c.reference),
            ("MB3", "replica of M6", c.replica),
            ("MB4", "diode of Mz's gate", c.zdiode),
            ("MB5", "stack sink", c.zsink),
            ("Mz", "nulling resistor", c.nulling),
            ("Cc", "MiM units", c.cc),
            ("power-down devices", "each", c.switch),
        ] {
            let _ = writeln!(out, "| {device} | {role} | {count} |");
        }
        let _ = writeln!(out, "\nThe reference spreads to {:.3} of its typical value at the worst corner, so the typical budget is {:.1} uA.\n", self.spread, self.budget_ua);

        let _ = writeln!(out, "## Small signal\n");
        let _ = writeln!(out, "Cc was chosen with the node capacitances estimated from the counts (est.); every prediction below uses those of the `.op` at each corner.\n");
        let _ = writeln!(out, "| corner | gm1 uS | gm6 uS | gm1/(2 pi Cc) MHz | gm6/Cc MHz | 1/gm6 kOhm | Rz target kOhm | Mz kOhm | C1 est. fF | C1 fF | Cm fF |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|");
        for (p, est) in self.corners.iter().zip(&self.estimated) {
            let _ = writeln!(
                out,
                "| {} | {:.1} | {:.1} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.0} | {:.0} | {:.0} |",
                p.corner,
                p.gm1_us,
                p.gm6_us,
                p.gm1_us * 1e-6 / (2.0 * PI * p.cc_pf * 1e-12) / 1e6,
                p.rhp_zero_mhz,
                p.inv_gm6_kohm,
                p.rz_target_kohm,
                p.rz_kohm,
                est.first_f * 1e15,
                p.caps.first_f * 1e15,
                p.caps.mirror_f * 1e15
            );
        }
        let _ = writeln!(out, "\n## Rows\n");
        let _ = writeln!(out, "| corner | gain dB | PM deg | UGBW MHz | idd uA | slew V/us | tail headroom V | stack sink VDS V (VDSAT) |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|");
        for p in &self.corners {
            let _ = writeln!(
                out,
                "| {} | {:.1} | {:.1} | {:.2} | {:.1} | {:.2} | {:.2} | {:.2} ({:.2}) |",
                p.corner, p.gain_db, p.pm_deg, p.ugbw_mhz, p.idd_ua, p.slew_vus, p.tail_headroom_v, p.zsink_vds_v, p.zsink_vdsat_v
            );
        }
        let _ = writeln!(out, "\n## Planted faults\n");
        let _ = writeln!(out, "| corner | PM deg | PM with Cc/4 | PM with Mz shorted | gain dB | gain with the tail halved |");
        let _ = writeln!(out, "|---|---|---|---|---|---|");
        for p in &self.corners {
            let _ = writeln!(out, "| {} | {:.1} | {:.1} | {:.1} | {:.1} | {:.1} |", p.corner, p.pm_deg, p.pm_cc_quarter_deg, p.pm_mz_short_deg, p.gain_db, p.gain_tail_half_db);
        }
        let _ = writeln!(out, "\n## Auto-zero loop\n");
        let _ = writeln!(
            out,
            "In the auto-zero phase the column is a follower through S1, and Cs's far plate returns to VREF through S2, so \
             the loop sees a lag-lead. S1 and S2 are taken at VREF = {:.2} V. The loop crosses where the amplifier's modelled \
             gain times the network's transfer falls to 1, and the cost is the network's phase there.\n",
            spec.typical()?.vdd / 2.0
        );
        let _ = writeln!(out, "| corner | S1 kOhm | S2 kOhm | Cs pF | C_INN fF | pole MHz | zero MHz | crossing MHz | cost deg | PM deg |");
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|");
        for p in &self.corners {
            let _ = writeln!(
                out,
                "| {} | {:.2} | {:.2} | {:.3} | {:.0} | {:.1} | {:.1} | {:.2} | {:.1} | {:.1} |",
                p.corner,
                p.az.r1 / 1e3,
                p.az.r2 / 1e3,
                p.az.cs * 1e12,
                p.az.cin * 1e15,
                p.az.pole_hz() / 1e6,
                p.az.zero_hz() / 1e6,
                p.az_crossing_mhz,
                p.az_cost_deg,
                p.az_pm_deg
            );
        }
        let mut misses = Vec::new();
        let pick = |f: fn(&Prediction) -> f64| self.corners.iter().map(|p| (p.corner.clone(), f(p))).collect::<Vec<_>>();
        for (row, values) in [
            ("dc_gain", pick(|p| p.gain_db)),
            ("phase_margin", pick(|p| p.pm_deg)),
            ("supply_current", pick(|p| p.idd_ua)),
            ("ugbw", pick(|p| p.ugbw_mhz)),
        ] {
            if let Some(lines) = unmet(spec, row, &values)? {
                misses.push(lines);
            }
        }
        let _ = writeln!(out, "\n## Unmet\n");
        if misses.is_empty() {
            let _ = writeln!(out, "Every predicted row meets the specification at every corner.");
        } else {
            for line in misses.join("\n").lines() {
                let _ = writeln!(out, "- {line}");
            }
        }
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{config, fit, spec};

    fn default_sizing() -> (Sizing, Spec) {
        let design = config::parse(config::DEFAULT, config::DEFAULT_NAME).expect("the default design parses");
        let spec = spec::embedded().expect("the specification reads");
        (size(&design, &fit::embedded().expect("the committed fit reads"), &spec).expect("the default design sizes"), spec)
    }

    #[test]
    fn counts_keep_the_pair_even_and_the_stages_balanced() {
        let (sizing, _) = default_sizing();
        let c = sizing.counts;
        for n in [c.pair, c.load] {
            assert!(n >= 4 && n % 2 == 0, "{c:?}");
        }
        assert_eq!(c.second * c.tail, 2 * c.sink * c.load, "{c:?}");
        assert_eq!(c.replica * c.sink, c.zsink * c.second, "MB3 not at M6's current density: {c:?}");
        assert_eq!(sizing.corners.len(), 7);
    }

    #[test]
    fn report_names_every_corner_and_section() {
        let (sizing, spec) = default_sizing();
        let report = sizing.report(&spec).expect("the report is written");
        for part in ["## Counts", "## Small signal", "## Rows", "## Planted faults", "## Auto-zero loop", "## Unmet"] {
            assert!(report.contains(part), "no {part}");
        }
        for corner in &spec.corners {
            assert_eq!(report.matches(&format!("| {} |", corner.name)).count(), 4, "corner {} not in each table", corner.name);
        }
    }

    #[test]
    fn a_row_just_past_its_limit_is_unmet_with_corner_and_shortfall() {
        let (_, spec) = default_sizing();
        let gain = |a: f64, b: f64| vec![("tt".to_string(), a), ("ss_m40".to_string(), b)];
        assert_eq!(unmet(&spec, "dc_gain", &gain(68.01, 75.0)), Ok(None));
        let line = unmet(&spec, "dc_gain", &gain(75.0, 67.99)).unwrap().expect("67.99 dB is short of 68");
        assert!(line.contains("ss_m40") && line.contains("short by 0.01"), "{line}");
        let line = unmet(&spec, "dc_gain", &gain(67.99, 75.0)).unwrap().expect("either order");
        assert!(line.contains("tt:") && !line.contains("ss_m40"), "{line}");
        let idd = |a: f64| vec![("ff_85".to_string(), a)];
        assert_eq!(unmet(&spec, "supply_current", &idd(99.99)), Ok(None));
        let line = unmet(&spec, "supply_current", &idd(100.01)).unwrap().expect("100.01 uA is over 100");
        assert!(line.contains("ff_85") && line.contains("over by 0.01"), "{line}");
        assert!(unmet(&spec, "dc_gain", &gain(f64::NAN, 75.0)).unwrap().is_some(), "a figure that is not a number passed");
        assert!(unmet(&spec, "no_such_row", &gain(1.0, 1.0)).is_err());
    }

    /// A hand calculation: with the second pole, the mirror and C1 far away, the crossing is gm1/(2 pi Cc) and the
    /// gain gm1/g1 gm6/g2; with Mz shorted the right-half-plane zero at gm6/Cc takes atan(fu/fz) off 90 degrees.
    #[test]
    fn small_signal_model_agrees_with_a_hand_calculation() {
        let model = SmallSignal { gm1: 100e-6, gm3: 1.0, g1: 1e-6, c1: 1e-18, cm: 1e-18, gm6: 1.0, g2: 1e-4, cl: 1e-15, cc: 1e-12, rz: 1e-3 };
        let gain = 20.0 * (100.0f64 * 1e4).log10();
        assert!((model.dc_gain_db() - gain).abs() < 0.01, "{} against {gain}", model.dc_gain_db());
        let (fu, pm) = model.unity_and_margin().expect("a crossing");
        let hand = 100e-6 / (2.0 * PI * 1e-12);
        assert!((fu / hand - 1.0).abs() < 0.02, "fu {fu} against {hand}");
        assert!((pm - 90.0).abs() < 1.0, "pm {pm}");
        let slow = SmallSignal { gm6: 400e-6, g2: 4e-6, ..model };
        let (fu, pm) = slow.unity_and_margin().expect("a crossing");
        let zero = 400e-6 / (2.0 * PI * 1e-12);
        let hand = 90.0 - (fu / zero).atan().to_degrees();
        assert!((pm - hand).abs() < 1.0, "pm {pm} against {hand} with the zero at {zero} Hz");
    }

    /// D20's network: S1 and S2 at 4.59 kOhm and Cs of 1 pF put the pole at 17.3 MHz and the zero at 34.7 MHz, and
    /// without INN's capacitance the phase is atan(f/fz) - atan(f/fp) at every frequency.
    #[test]
    fn lag_lead_has_its_pole_and_zero_where_the_review_puts_them() {
        let az = AutoZero { r1: 4.59e3, r2: 4.59e3, cs: 1e-12, cin: 0.0 };
        assert!((az.pole_hz() / 17.34e6 - 1.0).abs() < 0.001, "{}", az.pole_hz());
        assert!((az.zero_hz() / 34.67e6 - 1.0).abs() < 0.001, "{}", az.zero_hz());
        for f in [1e6, 17.9e6, 100e6] {
            let hand = (f / az.zero_hz()).atan() - (f / az.pole_hz()).atan();
            assert!((az.transfer(f).arg() - hand).abs() < 1e-9, "at {f} Hz: {} against {hand}", az.transfer(f).arg());
        }
        assert!((az.transfer(1.0).abs() - 1.0).abs() < 1e-6 && (az.transfer(1e12).abs() - 0.5).abs() < 1e-3, "DC and far gains");
        let loaded = AutoZero { cin: 50e-15, ..az };
        assert!(loaded.transfer(17.9e6).arg() < az.transfer(17.9e6).arg(), "INN's capacitance adds lag");
    }

    /// An integrator crossing at 20 MHz alone has 90 degrees; through the network it crosses lower, where the network
    /// takes its cost off those 90 degrees.
    #[test]
    fn lag_lead_cost_is_taken_at_the_loops_own_crossing() {
        let az = AutoZero { r1: 5e3, r2: 5e3, cs: 1e-12, cin: 0.0 };
        let integrator = |f: f64| Complex(0.0, -20e6 / f);
        let (crossing, pm, cost) = az.loop_margin(integrator).expect("a crossing");
        let (mut lo, mut hi) = (1e6f64, 20e6f64);
        for _ in 0..100 {
            let mid = (lo * hi).sqrt();
            if 20e6 / mid * az.transfer(mid).abs() > 1.0 {
                lo = mid;
            } else {
                hi = mid;
            }
        }
        let hand_cost = (lo / az.pole_hz()).atan().to_degrees() - (lo / az.zero_hz()).atan().to_degrees();
        assert!((crossing / lo - 1.0).abs() < 0.005, "crossing {crossing} Hz against {lo} Hz");
        assert!((cost - hand_cost).abs() < 0.05, "cost {cost} against {hand_cost}");
        assert!((pm - (90.0 - hand_cost)).abs() < 0.1, "margin {pm} against {}", 90.0 - hand_cost);
        assert!(cost > 0.0, "the lag-lead costs phase, it does not add it");
    }

    /// A gate of 2 units a side with k' of 100 uA/V2 and thresholds of 0.7 V without body effect, at mid-supply of
    /// 3.3 V: each half conducts 200 uA/V2 x 0.95 V, so 1/(2 x 190 uS).
    #[test]
    fn switch_resistance_is_both_halves_in_parallel() {
        let law = fit::Law { kprime_ua_v2: 100.0, vth_v: 0.7, lambda_per_v: 0.0, gamma_sqrt_v: 0.0, vov_min_v: 0.1, vov_max_v: 0.5, vds_min_v: 0.4, vds_max_v: 3.3, cgg_ff: 4.0, cdrain_ff: 1.0 };
        let c = fit::CornerFit { name: "tt".into(), process: "tt".into(), temp: 27.0, res: "typ".into(), cap: "typ".into(), segment_kohm: 1.0, mim_ff: 100.0, nfet: law.clone(), pfet: law };
        assert!((switch_ohm(&c, 3.3, 1.65, 2) - 1.0 / 380e-6).abs() < 1e-6, "{}", switch_ohm(&c, 3.3, 1.65, 2));
        // Near VDD only the PMOS conducts: 200 uA/V2 x (3.2 - 0.7) V
        assert!((switch_ohm(&c, 3.3, 3.2, 2) - 1.0 / 500e-6).abs() < 1e-6, "{}", switch_ohm(&c, 3.3, 3.2, 2));
        // Both halves' drains and half their gates, and both junctions of each dummy: 2 x (2 + 4) + 2 x 2 fF
        assert!((switch_side_f(&c) - 16e-15).abs() < 1e-21, "{}", switch_side_f(&c));
    }
}
