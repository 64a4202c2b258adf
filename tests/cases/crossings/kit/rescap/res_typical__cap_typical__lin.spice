* stand-in for the kit's rescap/res_typical__cap_typical__lin.spice
