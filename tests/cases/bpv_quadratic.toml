# One row that is purely quadratic in one parameter (design review DR-1).
# var(Vts) = 1 mV^2 of oxide + 2 * 0.6^2 * 3^4 = 1 + 58.32 = 59.32 mV^2.
# A plain fixed-point update flips between 3^2 / s and s here, so the solve returns
# 3 nm only if its damping lands on the fixed point.

[expected]
condition_number = 1.0

[[parameter]]
name = "dL"
unit = "nm"
floor = "0.5 nm"
sigma = "3 nm"

# Responses are in mV per nm (linear) and per nm squared (quadratic).
[[row]]
name = "Vts"
unit = "mV"
oxide_sigma = "1 mV"
response = [
    { parameter = "dL", linear = 0.0, quadratic = 0.6 },
]
