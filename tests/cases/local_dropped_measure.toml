# The case of local_two_by_two.toml with ln Id dropped. One row can't observe two parameters,
# so the solve must refuse it as singular before it asks for a sensitivity.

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
