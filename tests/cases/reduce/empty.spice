* comments only

* no subcircuit here
