# The case of local_two_by_two.toml with a Tox term of 0.05 ln on ln Id, above its target sigma of 0.04 ln.
# The kit as installed gives the local rows no Tox term, so this case sets one to reach the flag.
# sigma^2(ln Id) minus the Tox term is 0.0016 - 0.0025 = -0.0009 ln^2, which the solve must flag and never clip.

[[parameter]]
name = "Vfb"
unit = "mV"
floor = "1 mV"
sigma = "20 mV"

[[parameter]]
name = "mu0"
unit = "ln"
floor = "0.5 %"
sigma = "0.03 ln"

[[row]]
name = "Vt"
unit = "mV"
oxide_sigma = "0 mV"
response = [
    { parameter = "Vfb", linear = 1.0, quadratic = 0.0 },
    { parameter = "mu0", linear = -40.0, quadratic = 0.0 },
]

[[row]]
name = "ln Id"
unit = "ln"
oxide_sigma = "0.05 ln"
target_sigma = "0.04 ln"
response = [
    { parameter = "Vfb", linear = -0.002, quadratic = 0.0 },
    { parameter = "mu0", linear = 1.0, quadratic = 0.0 },
]
