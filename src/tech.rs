//! The technology table: every layer kedcol draws, with its GDS number, and every rule the generator uses.
//! Rules are integer nanometres on the 5 nm grid, each named by its rule in the kit's KLayout DRC deck or, where that
//! deck has none, in the kit's Magic technology for sky130A.

/// A drawn layer: its name in the kit and its GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub gds: (i16, i16),
}

pub const NWELL: Layer = Layer { name: "nwell", gds: (64, 20) };
pub const DIFF: Layer = Layer { name: "diff", gds: (65, 20) };
pub const TAP: Layer = Layer { name: "tap", gds: (65, 44) };
pub const POLY: Layer = Layer { name: "poly", gds: (66, 20) };
pub const LICON: Layer = Layer { name: "licon1", gds: (66, 44) };
pub const NPC: Layer = Layer { name: "npc", gds: (95, 20) };
pub const LI: Layer = Layer { name: "li1", gds: (67, 20) };
pub const MCON: Layer = Layer { name: "mcon", gds: (67, 44) };
pub const MET1: Layer = Layer { name: "met1", gds: (68, 20) };
pub const VIA: Layer = Layer { name: "via", gds: (68, 44) };
pub const MET2: Layer = Layer { name: "met2", gds: (69, 20) };
pub const VIA2: Layer = Layer { name: "via2", gds: (69, 44) };
pub const MET3: Layer = Layer { name: "met3", gds: (70, 20) };
pub const VIA3: Layer = Layer { name: "via3", gds: (70, 44) };
pub const MET4: Layer = Layer { name: "met4", gds: (71, 20) };
/// Not drawn by the generator, but read for the density of each metal.
pub const MET5: Layer = Layer { name: "met5", gds: (72, 20) };
pub const CAPM: Layer = Layer { name: "capm", gds: (89, 44) };
pub const NSDM: Layer = Layer { name: "nsdm", gds: (93, 44) };
pub const PSDM: Layer = Layer { name: "psdm", gds: (94, 20) };
pub const HVI: Layer = Layer { name: "hvi", gds: (75, 20) };
pub const HVNTM: Layer = Layer { name: "hvntm", gds: (125, 20) };
pub const POLY_RES: Layer = Layer { name: "poly.res", gds: (66, 13) };
pub const URPM: Layer = Layer { name: "urpm", gds: (79, 20) };

/// Text (label) datatypes: a label names the net of the drawing it sits on.
pub const LABEL_DATATYPE: i16 = 5;
/// Pin datatype: the port's shape on its metal.
pub const PIN_DATATYPE: i16 = 16;

/// Every layer the generator may draw, for readers that map GDS numbers back to layers.
pub const LAYERS: [Layer; 22] =
    [NWELL, DIFF, TAP, POLY, LICON, NPC, LI, MCON, MET1, VIA, MET2, VIA2, MET3, VIA3, MET4, CAPM, NSDM, PSDM, HVI, HVNTM, POLY_RES, URPM];

/// The metals from li1 up, each named as in the kit's LEF.
pub const METALS: [Layer; 6] = [LI, MET1, MET2, MET3, MET4, MET5];

pub fn layer_of(gds: (i16, i16)) -> Option<Layer> {
    LAYERS.iter().copied().find(|layer| layer.gds == gds)
}

/// The rules the generator uses, in nanometres (areas in square nanometres).
#[derive(Clone, Debug, PartialEq)]
pub struct Rules {
    /// x.1b: every vertex on the 5 nm manufacturing grid.
    pub grid: i64,
    /// difftap.15a: MV diffusion to MV diffusion.
    pub mv_diff_space: i64,
    /// difftap.15b: MV n+ diffusion to MV p+ tap (and, kept alike here, p+ diffusion to n+ tap).
    pub mv_diff_tap_space: i64,
    /// difftap.20 (Magic, with difftap.17 and difftap.19): MV diffusion or n+ tap in n-well to p+ tap.
    pub mv_well_diff_ptap_space: i64,
    /// difftap.11 (Magic): p+ tap to n-well.
    pub ptap_nwell_space: i64,
    /// difftap.17: n-well enclosure of MV p+ diffusion.
    pub nwell_enc_mv_pdiff: i64,
    /// difftap.19: n-well enclosure of MV n+ tap.
    pub nwell_enc_mv_ntap: i64,
    /// HVI enclosure of MV diffusion and tap, as the kit's Magic technology grows HVI in its GDS output (thkox_area).
    pub hvi_enc_diff: i64,
    /// hvntm.3: HVNTM enclosure of MV n+ diffusion.
    pub hvntm_enc_ndiff: i64,
    /// HVNTM to MV p+ tap, the gap the kit's Magic technology keeps in its GDS output (hvntm_block).
    pub hvntm_tap_space: i64,
    /// nsd.5a / psd.5a: implant enclosure of diffusion and tap.
    pub sdm_enc: i64,
    /// poly.2: poly spacing.
    pub poly_space: i64,
    /// poly.7: diffusion extension beyond a gate.
    pub diff_ext_gate: i64,
    /// poly.8: poly extension beyond the diffusion (end cap).
    pub poly_ext_gate: i64,
    /// licon.1: licon size (square).
    pub licon_size: i64,
    /// licon.2: licon spacing.
    pub licon_space: i64,
    /// licon.5a: diffusion enclosure of licon.
    pub diff_enc_licon: i64,
    /// licon.5c: diffusion enclosure of licon in one direction.
    pub diff_enc_licon_dir: i64,
    /// licon.7: tap enclosure of licon in one direction.
    pub tap_enc_licon_dir: i64,
    /// licon.8: poly enclosure of licon.
    pub poly_enc_licon: i64,
    /// licon.8a: poly enclosure of licon in one direction.
    pub poly_enc_licon_dir: i64,
    /// licon.11: diffusion licon to gate.
    pub licon_gate_space: i64,
    /// licon.14: poly licon to diffusion.
    pub poly_licon_diff_space: i64,
    /// licon.9 (with psdm.5a): poly licon to p+ diffusion.
    pub poly_licon_pdiff_space: i64,
    /// NPC enclosure of a poly licon, as the kit's Magic technology grows NPC in its GDS output.
    pub npc_enc_licon: i64,
    /// npc.2: NPC spacing.
    pub npc_space: i64,
    /// li.3: li1 spacing.
    pub li_space: i64,
    /// li.5: li1 enclosure of licon in one direction.
    pub li_enc_licon_dir: i64,
    /// li.6: li1 area (nm^2).
    pub li_area: i64,
    /// ct.1: mcon size (square).
    pub mcon_size: i64,
    /// ct.2: mcon spacing.
    pub mcon_space: i64,
    /// m1.2: met1 spacing.
    pub met1_space: i64,
    /// m1.4: met1 enclosure of mcon.
    pub met1_enc_mcon: i64,
    /// met1.5 (Magic): met1 enclosure of mcon in one direction.
    pub met1_enc_mcon_dir: i64,
    /// m1.6: met1 area (nm^2).
    pub met1_area: i64,
    /// via.1a: via size (square).
    pub via_size: i64,
    /// via.2: via spacing.
    pub via_space: i64,
    /// via.4a: met1 enclosure of via.
    pub met1_enc_via: i64,
    /// via.5a: met1 enclosure of via on two adjacent edges.
    pub met1_enc_via_dir: i64,
    /// m2.1: met2 width.
    pub met2_width: i64,
    /// m2.2: met2 spacing.
    pub met2_space: i64,
    /// m2.4: met2 enclosure of via.
    pub met2_enc_via: i64,
    /// m2.5: met2 enclosure of via on two adjacent edges.
    pub met2_enc_via_dir: i64,
    /// m2.6: met2 area (nm^2).
    pub met2_area: i64,
    /// via2.1a: via2 size (square).
    pub via2_size: i64,
    /// via2.2: via2 spacing.
    pub via2_space: i64,
    /// via2.4: met2 enclosure of via2.
    pub met2_enc_via2: i64,
    /// via2.5: enclosure of via2 on two adjacent edges.
    pub met2_enc_via2_dir: i64,
    /// m3.4: met3 enclosure of via2.
    pub met3_enc_via2: i64,
    /// m3.1: met3 width.
    pub met3_width: i64,
    /// m3.2: met3 spacing.
    pub met3_space: i64,
    /// m3.3cd: met3 spacing where either side is wider than 3 um.
    pub met3_wide_space: i64,
    /// m3.6: met3 area (nm^2).
    pub met3_area: i64,
    /// via3.1_a: via3 size (square).
    pub via3_size: i64,
    /// via3.2: via3 spacing.
    pub via3_space: i64,
    /// via3.4: met3 enclosure of via3.
    pub met3_enc_via3: i64,
    /// via3.5: met3 enclosure of via3 on two adjacent edges.
    pub met3_enc_via3_dir: i64,
    /// m4.1: met4 width.
    pub met4_width: i64,
    /// m4.2: met4 spacing.
    pub met4_space: i64,
    /// m4.5ab: met4 spacing where either side is wider than 3 um.
    pub met4_wide_space: i64,
    /// m4.3: met4 enclosure of via3.
    pub met4_enc_via3: i64,
    /// m4.4a: met4 area (nm^2).
    pub met4_area: i64,
    /// capm.1: capm width.
    pub capm_width: i64,
    /// capm.2a: capm spacing.
    pub capm_space: i64,
    /// capm.2b: spacing between bottom plates (met3 under capm, grown by capm.3).
    pub bottom_plate_space: i64,
    /// capm.3: met3 enclosure of capm.
    pub met3_enc_capm: i64,
    /// capm.4: capm enclosure of via3.
    pub capm_enc_via3: i64,
    /// capm.5: capm spacing to via3.
    pub capm_via3_space: i64,
    /// capm.11: capm to met3 that does not overlap capm, as Magic's full rules hold it (the KLayout deck asks 0.5 um).
    pub capm_met3_space: i64,
    /// hvi.2a: HVI spacing.
    pub hvi_space: i64,
    /// hvntm.2: HVNTM spacing.
    pub hvntm_space: i64,
    /// nwell.2a: n-well spacing.
    pub nwell_space: i64,
    /// poly.9 (Magic): a precision poly resistor or its contact head to diffusion or tap.
    pub res_diff_space: i64,
    /// licon.1b: width of a precision resistor's contact slot.
    pub res_licon_width: i64,
    /// licon.1c: length of a precision resistor's contact slot.
    pub res_licon_length: i64,
    /// licon.1c + li.5 (Magic): a precision resistor's contact head beyond its body, which Magic measures from
    /// poly.res's end less licon.8a.
    pub res_head_length: i64,
    /// urpm.1a: URPM width.
    pub urpm_width: i64,
    /// rpm.3: URPM enclosure of a precision resistor and its heads, as the kit's Magic technology grows URPM.
    pub urpm_enc_res: i64,
    /// NPC enclosure of a precision resistor and its heads, as the kit's Magic technology grows NPC.
    pub npc_enc_res: i64,
    /// nwell.8 (Magic): spacing of two n-wells that hold thick-oxide devices.
    pub hv_nwell_space: i64,
}

impl Rules {
    /// The spacing of a metal that the generator draws: li.3, m1.2, m2.2, m3.2 or m4.2.
    pub fn metal_space(&self, metal: Layer) -> Option<i64> {
        match metal {
            LI => Some(self.li_space),
            MET1 => Some(self.met1_space),
            MET2 => Some(self.met2_space),
            MET3 => Some(self.met3_space),
            MET4 => Some(self.met4_space),
            _ => None,
        }
    }
}

/// SKY130's rules as the kit's decks state them.
pub fn sky130() -> Rules {
    Rules {
        grid: 5,
        mv_diff_space: 300,
        mv_diff_tap_space: 370,
        mv_well_diff_ptap_space: 760,
        ptap_nwell_space: 130,
        nwell_enc_mv_pdiff: 330,
        nwell_enc_mv_ntap: 330,
        hvi_enc_diff: 185,
        hvntm_enc_ndiff: 185,
        hvntm_tap_space: 185,
        sdm_enc: 125,
        poly_space: 210,
        diff_ext_gate: 250,
        poly_ext_gate: 130,
        licon_size: 170,
        licon_space: 170,
        diff_enc_licon: 40,
        diff_enc_licon_dir: 60,
        tap_enc_licon_dir: 120,
        poly_enc_licon: 50,
        poly_enc_licon_dir: 80,
        licon_gate_space: 55,
        poly_licon_diff_space: 190,
        poly_licon_pdiff_space: 235,
        npc_enc_licon: 100,
        npc_space: 270,
        li_space: 170,
        li_enc_licon_dir: 80,
        li_area: 56_100,
        mcon_size: 170,
        mcon_space: 190,
        met1_space: 140,
        met1_enc_mcon: 30,
        met1_enc_mcon_dir: 60,
        met1_area: 83_000,
        via_size: 150,
        via_space: 170,
        met1_enc_via: 55,
        met1_enc_via_dir: 85,
        met2_width: 140,
        met2_space: 140,
        met2_enc_via: 55,
        met2_enc_via_dir: 85,
        met2_area: 67_600,
        via2_size: 200,
        via2_space: 200,
        met2_enc_via2: 40,
        met2_enc_via2_dir: 85,
        met3_enc_via2: 65,
        met3_width: 300,
        met3_space: 300,
        met3_wide_space: 400,
        met3_area: 240_000,
        via3_size: 200,
        via3_space: 200,
        met3_enc_via3: 60,
        met3_enc_via3_dir: 90,
        met4_width: 300,
        met4_space: 300,
        met4_wide_space: 400,
        met4_enc_via3: 65,
        met4_area: 240_000,
        capm_width: 1_000,
        capm_space: 840,
        bottom_plate_space: 1_200,
        met3_enc_capm: 140,
        capm_enc_via3: 140,
        capm_via3_space: 140,
        capm_met3_space: 1_340,
        hvi_space: 700,
        hvntm_space: 700,
        nwell_space: 1_270,
        res_diff_space: 480,
        res_licon_width: 190,
        res_licon_length: 2_000,
        res_head_length: 2_160,
        urpm_width: 1_270,
        urpm_enc_res: 200,
        npc_enc_res: 95,
        hv_nwell_space: 2_000,
    }
}

/// The kit's density rules, li1.pd.1d and m1.pd.1d to m5.pd.1d in its KLayout density deck, which bound each metal
/// from above only. A metal covers at most this percentage of the area, so that at least 40% stays clear, or 24% on
/// met5.
pub const DENSITY_MAX_PERCENT: [(Layer, i64); 6] = [(LI, 60), (MET1, 60), (MET2, 60), (MET3, 60), (MET4, 60), (MET5, 76)];

/// The kit's smallest and largest unit device of the g5v0d10v5 family, from the bins of its models
/// (sky130_fd_pr__nfet_g5v0d10v5 and __pfet_g5v0d10v5: W from 0.42 um, L from 0.5 um, each to 100 um).
pub const G5V0D10V5_W_NM: (i64, i64) = (420, 100_000);
pub const G5V0D10V5_L_NM: (i64, i64) = (500, 100_000);

/// The widths of sky130_fd_pr__res_xhigh_po that the kit models (its _0p35 .. _5p73 subcircuits), the narrowest
/// being Magic's P+ poly.1a, and the shortest body its device generator draws (lmin in sky130A.tcl).
pub const XHIGH_PO_W_NM: [i64; 5] = [350, 690, 1_410, 2_850, 5_730];
pub const XHIGH_PO_L_MIN_NM: i64 = 500;

/// The only kit kedcol draws for.
pub const KIT: &str = "sky130";

/// The resistance of the metals and cuts that carry a bank's supply, in milliohms a square or a cut.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SupplyMohm {
    pub met4_sheet: f64,
    pub met2_sheet: f64,
    pub via2: f64,
    pub via3: f64,
}

/// By a corner's `res`: the nominal, hrhc and lrlc ngspice extraction styles of Magic's sky130A technology
/// (`resist (allm4)/metal4`, `resist (allm2)/metal2`, `contact m3c` and `contact via3`).
pub const SUPPLY_MOHM: [(&str, SupplyMohm); 3] = [
    ("typ", SupplyMohm { met4_sheet: 47.0, met2_sheet: 125.0, via2: 3_410.0, via3: 3_410.0 }),
    ("high", SupplyMohm { met4_sheet: 56.0, met2_sheet: 145.0, via2: 8_000.0, via3: 8_000.0 }),
    ("low", SupplyMohm { met4_sheet: 38.0, met2_sheet: 105.0, via2: 500.0, via3: 500.0 }),
];
