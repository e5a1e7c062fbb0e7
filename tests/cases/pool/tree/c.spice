* third level: the value the divider reads
.param rlow=1k
