/* Generated code: do not edit. */
VL_DATA(,dout,18,0)
