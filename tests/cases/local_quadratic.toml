# ln Id bends with Vfb, as the kit's devices do over plus and minus 3 sigma, and Vt bends with mu0.
#
# Forward, from the spreads 20 mV and 0.03 ln
#   var(Vt) = 1^2 * 20^2 + 40^2 * 0.03^2 + 2 * 500^2 * 0.03^4 = 400 + 1.44 + 0.405 = 401.845 mV^2
#   var(ln Id) = 0.002^2 * 20^2 + 2 * 0.000025^2 * 20^4 + 1^2 * 0.03^2 = 0.0016 + 0.0002 + 0.0009 = 0.0027 ln^2
#
# Backward, in the variances v1 of Vfb (mV^2) and v2 of mu0 (ln^2), with each quadratic
# coefficient 2 c^2 sigma^2 formed from the spreads above
#   Vt gives v1 + (40^2 + 2 * 500^2 * 0.0009) v2 = v1 + 2050 v2 = 401.845
#   ln Id gives (0.002^2 + 2 * 0.000025^2 * 400) v1 + v2 = 4.5e-6 v1 + v2 = 0.0027
#   v2 = 0.0027 - 4.5e-6 v1, so v1 + 5.535 - 0.009225 v1 = 401.845, 0.990775 v1 = 396.31 and v1 = 400 mV^2
#   v2 = 0.0027 - 0.0018 = 0.0009 ln^2
#   sigma(Vfb) = 20 mV and sigma(mu0) = 0.03 ln
#
# Curvature share of each row
#   Vt takes 0.405 / 401.845 = 0.0010078512859435851
#   ln Id takes 0.0002 / 0.0027 = 2 / 27
#
# Condition number at convergence, where the steps are 3 sigma, 60 mV and 0.09 ln
#   scaled matrix = [3600 / 401.845, 2050 * 0.0081 / 401.845; 4.5e-6 * 3600 / 0.0027, 0.0081 / 0.0027]
#                 = [3600 / 401.845, 16.605 / 401.845; 6, 3]
#   squared Frobenius norm F = (3600^2 + 16.605^2) / 401.845^2 + 6^2 + 3^2
#                            = 12960275.726025 / 161479.404025 + 45 = 125.25962075026304
#   determinant D = (3600 * 3 - 16.605 * 6) / 401.845 = 10700.37 / 401.845 = 26.628102875486817
#   the singular values s1, s2 give s1^2 + s2^2 = F and s1 s2 = D, so kappa + 1 / kappa = F / D = 4.704038486556021
#   kappa = (F / D + sqrt((F / D)^2 - 4)) / 2 = 4.480867410891207

[expected]
condition_number = 4.480867410891207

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
    { parameter = "mu0", linear = -40.0, quadratic = 500.0 },
]

[[row]]
name = "ln Id"
unit = "ln"
oxide_sigma = "0 ln"
response = [
    { parameter = "Vfb", linear = -0.002, quadratic = 0.000025 },
    { parameter = "mu0", linear = 1.0, quadratic = 0.0 },
]
