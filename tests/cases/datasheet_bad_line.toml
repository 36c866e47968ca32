name = "x"
this is no toml
