* stand-in for the kit's rescap/res_low__cap_low__lin.spice
