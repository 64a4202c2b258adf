* stand-in for the kit's continuous/parameters_cap_high.spice
