include = "tests/cases/specs/include_loop.toml"
