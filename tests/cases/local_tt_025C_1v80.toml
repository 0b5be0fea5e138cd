# Provisional fixture. It is not the output of `upkeep-sigma solve --kind local`, whose file replaces it.
# sigma(Vfb) of each size is the spread of the kit's tt_mm mismatch term of delvto at that size,
# mu0 is zero, the Vt targets repeat sigma(Vfb), the ln Id targets are placeholders of 0.01 and
# the fit errors are zero. Cells read only the sigmas.
generated_by = "none, provisional fixture from the kit's mismatch formulas"
kind = "local"
corner = "tt_025C_1v80"
section = "tt_mm"

[[size]]
device = "nfet_01v8"
width = "0.42 um"
length = "0.15 um"
use = "cell"

[size.sigma]
Vfb = "55.446 mV"
mu0 = "0 ln"

[size.target]
"ln Id" = "1.0e-2 ln"
Vt = "55.446 mV"

[size.fit_error]
"ln Id" = "0 %"
Vt = "0 %"

[[size]]
device = "nfet_01v8"
width = "0.52 um"
length = "0.15 um"
use = "cell"

[size.sigma]
Vfb = "42.035 mV"
mu0 = "0 ln"

[size.target]
"ln Id" = "1.0e-2 ln"
Vt = "42.035 mV"

[size.fit_error]
"ln Id" = "0 %"
Vt = "0 %"

[[size]]
device = "nfet_01v8"
width = "0.65 um"
length = "0.15 um"
use = "cell"

[size.sigma]
Vfb = "32.193 mV"
mu0 = "0 ln"

[size.target]
"ln Id" = "1.0e-2 ln"
Vt = "32.193 mV"

[size.fit_error]
"ln Id" = "0 %"
Vt = "0 %"

[[size]]
device = "pfet_01v8_hvt"
width = "0.42 um"
length = "0.15 um"
use = "cell"

[size.sigma]
Vfb = "21.913 mV"
mu0 = "0 ln"

[size.target]
"ln Id" = "1.0e-2 ln"
Vt = "21.913 mV"

[size.fit_error]
"ln Id" = "0 %"
Vt = "0 %"

[[size]]
device = "pfet_01v8_hvt"
width = "0.79 um"
length = "0.15 um"
use = "cell"

[size.sigma]
Vfb = "15.977 mV"
mu0 = "0 ln"

[size.target]
"ln Id" = "1.0e-2 ln"
Vt = "15.977 mV"

[size.fit_error]
"ln Id" = "0 %"
Vt = "0 %"

[[size]]
device = "pfet_01v8_hvt"
width = "1.0 um"
length = "0.15 um"
use = "cell"

[size.sigma]
Vfb = "14.201 mV"
mu0 = "0 ln"

[size.target]
"ln Id" = "1.0e-2 ln"
Vt = "14.201 mV"

[size.fit_error]
"ln Id" = "0 %"
Vt = "0 %"
