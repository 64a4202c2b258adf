* stand-in for the kit's corners/ss/specialized_cells.spice
