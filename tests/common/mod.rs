#![allow(dead_code)]

use std::collections::BTreeMap;
use std::fs;
use std::path::PathBuf;

use upkeep_sigma::bpv::spreads::Spreads;
use upkeep_sigma::cell::Setup;
use upkeep_sigma::kit::liberty::read_header;
use upkeep_sigma::kit::subset::{write_subset, Subset};
use upkeep_sigma::liberty::Header;
use upkeep_sigma::process::{default_path, Process};

pub const CLKINV: &str = "sky130_fd_sc_hd__clkinv_8";
pub const CORNER: &str = "tt_025C_1v80";

pub fn process() -> Process {
    Process::load(&default_path()).unwrap()
}

/// Under the test binaries' own temporary folder, as "cell/meas"
pub fn folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn kit_header(process: &Process) -> Header {
    read_header(&process.liberty_folder.join(format!("{}__{CORNER}.lib", process.cell_library))).unwrap()
}

/// Made up, not solved
pub fn test_spreads() -> Spreads {
    spreads(vec![0.0, 3.0, 0.01, 3.0], 0.009)
}

pub fn spreads(sigmas: Vec<f64>, oxide_sigma_ln: f64) -> Spreads {
    let mut devices = BTreeMap::new();
    devices.insert("nfet_01v8".to_string(), sigmas.clone());
    devices.insert("pfet_01v8_hvt".to_string(), sigmas);
    Spreads {
        temperature: 25.0,
        corner: CORNER.to_string(),
        oxide_sigma_ln,
        devices,
        targets: Default::default(),
        fit_errors: Default::default(),
    }
}

pub struct Kit {
    pub process: Process,
    pub subset: Subset,
    pub header: Header,
    pub spreads: Spreads,
    group: &'static str,
}

impl Kit {
    pub fn new(group: &'static str) -> Kit {
        let process = process();
        let subset = write_subset(&process, "tt").unwrap();
        let header = kit_header(&process);
        Kit { process, subset, header, spreads: test_spreads(), group }
    }

    pub fn setup(&self, name: &str) -> Setup<'_> {
        Setup {
            process: &self.process,
            corner: self.process.corner(CORNER).unwrap(),
            subset: &self.subset,
            header: &self.header,
            spreads: &self.spreads,
            folder: folder(&format!("{}/{name}", self.group)),
        }
    }
}
