* stand-in for the kit's continuous/models_global.spice
