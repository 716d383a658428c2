# not TOML
[[slice]
kind = pfet_01v8_lvt
