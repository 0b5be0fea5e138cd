#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};

use upkeep_sigma::bpv::local_spreads::LocalSpreads;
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

/// Provisional until the local solve's own file replaces it
pub fn local_spreads(process: &Process) -> LocalSpreads {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/cases/local_{CORNER}.toml"));
    LocalSpreads::load(&path, process).unwrap()
}

/// Every size of the fixture with its sigmas replaced
pub fn uniform_spreads(process: &Process, sigma: &[f64]) -> LocalSpreads {
    let mut spreads = local_spreads(process);
    for size in &mut spreads.sizes {
        size.sigma = sigma.to_vec();
    }
    spreads
}

pub struct Kit {
    pub process: Process,
    pub subset: Subset,
    pub header: Header,
    pub spreads: LocalSpreads,
    group: &'static str,
}

impl Kit {
    pub fn new(group: &'static str) -> Kit {
        let process = process();
        let subset = write_subset(&process, "tt").unwrap();
        let header = kit_header(&process);
        let spreads = local_spreads(&process);
        Kit { process, subset, header, spreads, group }
    }

    pub fn setup(&self, name: &str) -> Setup<'_> {
        Setup::new(
            &self.process,
            self.process.corner(CORNER).unwrap(),
            &self.subset,
            &self.header,
            &self.spreads,
            folder(&format!("{}/{name}", self.group)),
        )
    }
}
