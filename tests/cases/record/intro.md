# Record case

A run written by hand for the record tests.
