"""ramix: a 403 MHz to 10 MHz downconversion mixer for SKY130, its characterisation and checks."""
