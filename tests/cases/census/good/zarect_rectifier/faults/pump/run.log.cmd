cd x && /opt/signoff/bin/signoff run signoff/zarect_rectifier.toml --only =lvs
