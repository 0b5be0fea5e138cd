use std::process::Command;

// LIBNGSPICE LINKING
fn main() {
    println!("cargo:rerun-if-changed=build.rs");

    let output = Command::new("pkg-config")
        .args(["--libs", "ngspice"])
        .output()
        .expect("pkg-config is needed to find libngspice");
    if !output.status.success() {
        panic!("pkg-config finds no ngspice: {}", String::from_utf8_lossy(&output.stderr));
    }

    for flag in String::from_utf8_lossy(&output.stdout).split_whitespace() {
        if let Some(folder) = flag.strip_prefix("-L") {
            println!("cargo:rustc-link-search=native={folder}");
        } else if let Some(name) = flag.strip_prefix("-l") {
            println!("cargo:rustc-link-lib=dylib={name}");
        }
    }
}
