* first level: selects the low section of b.lib
.lib b.lib low
