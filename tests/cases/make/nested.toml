include = "drawn.toml"
