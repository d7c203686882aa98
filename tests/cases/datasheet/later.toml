# figures measured after the test run: supply_dj from a later bench at slow, seen missed at tt and fast
follows = "test run"

[[row]]
name = "supply_dj"
run = "later bench at slow"
source = "model, later bench"
values = { slow = 13.87 }
missed = ["tt", "fast"]
