// ------------------------------------------------------------------ //
// maalowpass.va: the model's modules, compiled into one library      //
// ------------------------------------------------------------------ //
`include "disciplines.vams"
`include "transconductor.va"
`include "capacitor_bank.va"
`include "buffer.va"
`include "wires.va"
