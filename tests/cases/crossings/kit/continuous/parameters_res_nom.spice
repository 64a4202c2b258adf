* stand-in for the kit's continuous/parameters_res_nom.spice
