/* Generated code: do not edit. */
VL_DATA(8,din,3,0)
