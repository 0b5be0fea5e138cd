# The local solve of one size, Vt and ln Id against Vfb and mu0, with the expected answer worked out below.
# Vt falls by 40 mV per unit of ln mu0, since the threshold current is fixed, and ln Id falls by 0.002 per mV of Vfb.
#
# Forward, from the spreads 20 mV and 0.03 ln:
#   var(Vt) = 1^2 * 20^2 + 40^2 * 0.03^2 = 400 + 1.44 = 401.44 mV^2
#   var(ln Id) = 0.002^2 * 20^2 + 1^2 * 0.03^2 = 0.0016 + 0.0009 = 0.0025 ln^2
#
# Backward, in the variances v1 of Vfb (mV^2) and v2 of mu0 (ln^2):
#   v1 + 1600 v2 = 401.44 and 4e-6 v1 + v2 = 0.0025
#   v2 = 0.0025 - 4e-6 v1, so v1 + 4 - 0.0064 v1 = 401.44, 0.9936 v1 = 397.44 and v1 = 400 mV^2
#   v2 = 0.0025 - 0.0016 = 0.0009 ln^2
#   sigma(Vfb) = 20 mV and sigma(mu0) = 0.03 ln
#
# Condition number at convergence, where the steps are 3 sigma, 60 mV and 0.09 ln:
#   scaled matrix = [3600 / 401.44, 1600 * 0.0081 / 401.44; 4e-6 * 3600 / 0.0025, 0.0081 / 0.0025]
#                 = [3600 / 401.44, 12.96 / 401.44; 5.76, 3.24]
#   squared Frobenius norm F = (3600^2 + 12.96^2) / 401.44^2 + 5.76^2 + 3.24^2
#                            = 12960167.9616 / 161154.0736 + 33.1776 + 10.4976 = 124.09617647353545
#   determinant D = (3600 * 3.24 - 12.96 * 5.76) / 401.44 = 11589.3504 / 401.44 = 28.869445994420087
#   the singular values s1, s2 give s1^2 + s2^2 = F and s1 s2 = D, so kappa + 1 / kappa = F / D = 4.29852988857219
#   kappa = (F / D + sqrt((F / D)^2 - 4)) / 2 = 4.051721198904611

[expected]
condition_number = 4.051721198904611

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

# Responses are per parameter unit (linear) and per parameter unit squared (quadratic).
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
oxide_sigma = "0 ln"
response = [
    { parameter = "Vfb", linear = -0.002, quadratic = 0.0 },
    { parameter = "mu0", linear = 1.0, quadratic = 0.0 },
]
