# a record that is not TOML
[switch.vg
phase = "phi2"
