Reports of one run of `flow/run.sh` on the search logic: the two final timing reports and the route metrics as written, and the final metrics cut down to the instance, timing and flow keys.
