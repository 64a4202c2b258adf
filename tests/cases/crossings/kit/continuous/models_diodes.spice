* stand-in for the kit's continuous/models_diodes.spice
