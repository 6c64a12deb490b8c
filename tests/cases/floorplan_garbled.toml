# An LNA spiral floorplan cut off in the middle of its ring table, so it is no longer TOML

[ring]
inner = [-328.0, -433.93, 328.0,
width = 2.0
