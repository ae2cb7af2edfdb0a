"""Style generators: each builds the Hdl21 module of a cell from its sizes."""
