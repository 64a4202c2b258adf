* stand-in for the kit's rescap/res_low__cap_high.spice
