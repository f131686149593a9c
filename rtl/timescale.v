// Sets the time unit for the Yosys gate netlist and the kit cell models (Icarus, d_cosim).
`timescale 1ns / 1ps
