* stand-in for the kit's continuous/parameters_fet_ss.spice
