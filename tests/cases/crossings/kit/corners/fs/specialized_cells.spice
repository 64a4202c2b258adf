* stand-in for the kit's corners/fs/specialized_cells.spice
