kind = "analog"

[[spec]]
name = "tc"
max = 40
