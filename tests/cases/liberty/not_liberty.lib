/* Test header written for Vemora's tests: a file with no library group */
* SPICE deck, not a Liberty file
R1 a b 1k
