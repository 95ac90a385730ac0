# Budget case: a 30 uA current budget over a 100 to 150 kohm unit search is refused; budgets either side of the sized worst iref

current_budget_ua = 30.0
unit_first_ohm = 100e3
unit_last_ohm = 150e3

# Words the refusal must contain
names = "reference current"

# Budgets at the sized design's worst iref times (1 + margin) and (1 - margin), at the sized unit alone
margin = 0.001

# Agreement of the sized worst iref at tt with a hand calculation
hand_tolerance = 0.01
