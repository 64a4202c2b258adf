* stand-in for the kit's corners/ss.spice
