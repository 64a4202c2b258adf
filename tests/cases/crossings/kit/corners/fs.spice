* stand-in for the kit's corners/fs.spice
