"""Running ngspice: run folders named by deck hash, result parsing, a process pool."""
