* second level: two sections, one of which the tree uses
.lib low
.include c.spice
.endl low

.lib high
.param rlow=3k
.endl high
