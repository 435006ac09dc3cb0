jitter stage bench
* one block on the pulse path, its input from Vin and its next block as load
.end
