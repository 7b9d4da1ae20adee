* divider resistors
.param rtop=1k rbottom=3k
