kind = "analog"

[[corner]]
name = "slow"
process = "ss"
temp = 85

[[spec]]
name = "x"
temp = 1

[[corner]]
name = "fast"
process = "ff"
temp = -40
