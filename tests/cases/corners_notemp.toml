[[corner]]
name = "slow"
process = "ss"
