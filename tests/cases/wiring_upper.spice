* upper level of a two-leaf test block
.subckt ravask in out vss
xa in mid vss leafa
xb mid out vss leafb
.ends ravask
