* stand-in for the kit's continuous/parameters_cap_low.spice
