# Two linear rows in two parameters with unequal spreads, with the expected answer worked out below.
#
# Forward, from the spreads 2 mV and 0.5 nm:
#   var(Vtr) = 1^2 * 2^2 + 4^2 * 0.5^2 = 4 + 4 = 8 mV^2
#   var(Vts) = 1^2 * 2^2 + 12^2 * 0.5^2 = 4 + 36 = 40 mV^2
#
# Backward, in the variances v1 of Vfb (mV^2) and v2 of dL (nm^2):
#   v1 + 16 v2 = 8 and v1 + 144 v2 = 40
#   128 v2 = 32, so v2 = 0.25 nm^2 and v1 = 8 - 4 = 4 mV^2
#   sigma(Vfb) = 2 mV and sigma(dL) = 0.5 nm
#
# Condition number at convergence, where the steps are 3 sigma, 6 mV and 1.5 nm:
#   scaled matrix = [1 * 36 / 8, 16 * 2.25 / 8; 1 * 36 / 40, 144 * 2.25 / 40] = [4.5, 4.5; 0.9, 8.1]
#   squared Frobenius norm F = 4.5^2 + 4.5^2 + 0.9^2 + 8.1^2 = 106.92
#   determinant D = 4.5 * 8.1 - 4.5 * 0.9 = 32.4
#   the singular values s1, s2 give s1^2 + s2^2 = F and s1 s2 = D, so kappa + 1 / kappa = F / D = 3.3
#   kappa = (3.3 + sqrt(3.3^2 - 4)) / 2 = (3.3 + sqrt(6.89)) / 2 = (3.3 + 2.6248809496813374) / 2

[expected]
condition_number = 2.9624404748406687

[[parameter]]
name = "Vfb"
unit = "mV"
floor = "1 mV"
sigma = "2 mV"

[[parameter]]
name = "dL"
unit = "nm"
floor = "0.5 nm"
sigma = "0.5 nm"

# Responses are in mV per parameter unit (linear) and per parameter unit squared (quadratic).
[[row]]
name = "Vtr"
unit = "mV"
oxide_sigma = "0 mV"
response = [
    { parameter = "Vfb", linear = 1.0, quadratic = 0.0 },
    { parameter = "dL", linear = 4.0, quadratic = 0.0 },
]

[[row]]
name = "Vts"
unit = "mV"
oxide_sigma = "0 mV"
response = [
    { parameter = "Vfb", linear = 1.0, quadratic = 0.0 },
    { parameter = "dL", linear = 12.0, quadratic = 0.0 },
]
