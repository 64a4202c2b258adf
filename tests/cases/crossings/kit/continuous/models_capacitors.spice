* stand-in for the kit's continuous/models_capacitors.spice
