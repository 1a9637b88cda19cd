cd copy && signoff run signoff/railtrim.toml --only =spec
