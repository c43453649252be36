include = "tests/cases/mc/nofile.toml"
