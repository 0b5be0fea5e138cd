# Two parameters, where Vts responds to dL only through its square (design review DR-1).
# A plain fixed-point update flips between 3^2 / s and s on such a row, so the solve returns
# 3 nm only if its damping lands on the fixed point.
#
# Forward, from the spreads 2 mV and 3 nm:
#   var(Vtr) = 1^2 * 2^2 = 4 mV^2
#   var(Vts) = 1.5^2 of oxide + 0.75^2 * 2^2 + 2 * 0.5^2 * 3^4 = 2.25 + 2.25 + 40.5 = 45 mV^2
#
# Backward, in the variances v1 of Vfb (mV^2) and v2 of dL (nm^2), with the quadratic
# coefficient 2 c^2 sigma^2 formed from sigma(dL) = 3 nm:
#   v1 = 4 mV^2 from Vtr
#   0.75^2 * 4 + 2 * 0.5^2 * 3^2 * v2 = 45 - 2.25, so 4.5 v2 = 40.5 and v2 = 9 nm^2
#   sigma(Vfb) = 2 mV and sigma(dL) = 3 nm
#
# Condition number at convergence, where the steps are 3 sigma, 6 mV and 9 nm:
#   scaled matrix = [1 * 36 / 4, 0; 0.5625 * 36 / 45, 4.5 * 81 / 45] = [9, 0; 0.45, 8.1]
#   squared Frobenius norm F = 9^2 + 0.45^2 + 8.1^2 = 146.8125
#   determinant D = 9 * 8.1 = 72.9
#   the singular values s1, s2 give s1^2 + s2^2 = F and s1 s2 = D, so kappa + 1 / kappa = F / D = 145 / 72
#   kappa = (145 / 72 + sqrt((145 / 72)^2 - 4)) / 2 = (145 / 72 + 17 / 72) / 2 = 9 / 8

[expected]
condition_number = 1.125

[[parameter]]
name = "Vfb"
unit = "mV"
floor = "1 mV"
sigma = "2 mV"

[[parameter]]
name = "dL"
unit = "nm"
floor = "0.5 nm"
sigma = "3 nm"

# Responses are in mV per parameter unit (linear) and per parameter unit squared (quadratic).
[[row]]
name = "Vtr"
unit = "mV"
oxide_sigma = "0 mV"
response = [
    { parameter = "Vfb", linear = 1.0, quadratic = 0.0 },
    { parameter = "dL", linear = 0.0, quadratic = 0.0 },
]

[[row]]
name = "Vts"
unit = "mV"
oxide_sigma = "1.5 mV"
response = [
    { parameter = "Vfb", linear = 0.75, quadratic = 0.0 },
    { parameter = "dL", linear = 0.0, quadratic = 0.5 },
]
