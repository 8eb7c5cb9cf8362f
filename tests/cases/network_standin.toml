# the boost network that the rectifier bench tests drive their stand-ins through
form = "L"
inductor_nh = 94.13
capacitor_pf = 0.0966
