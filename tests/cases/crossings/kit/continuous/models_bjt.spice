* stand-in for the kit's continuous/models_bjt.spice
