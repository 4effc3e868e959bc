// d_cosim steps Icarus in the time unit of the top module
`timescale 1ns / 1ns
