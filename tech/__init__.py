"""Technology of the library: the kit's rules and layers, and the cell template."""
