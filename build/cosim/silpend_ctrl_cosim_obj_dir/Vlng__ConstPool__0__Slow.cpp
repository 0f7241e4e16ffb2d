// Verilated -*- C++ -*-
// DESCRIPTION: Verilator output: Constant pool

#include "verilated.h"

extern const VlUnpacked<CData/*0:0*/, 64> Vlng__ConstPool__TABLE_h59199669_0 = {{
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 1U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U
}};

extern const VlUnpacked<CData/*0:0*/, 64> Vlng__ConstPool__TABLE_h690cc56b_0 = {{
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 1U
}};

extern const VlUnpacked<CData/*0:0*/, 64> Vlng__ConstPool__TABLE_h7f920947_0 = {{
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 1U,
    0U, 0U, 0U, 0U, 0U, 0U, 0U, 0U
}};

extern const VlUnpacked<CData/*2:0*/, 64> Vlng__ConstPool__TABLE_hfec6d5fb_0 = {{
    7U, 0U, 7U, 0U, 7U, 0U, 7U, 0U,
    7U, 0U, 7U, 0U, 7U, 0U, 7U, 0U,
    7U, 2U, 7U, 0U, 7U, 0U, 7U, 1U,
    7U, 0U, 7U, 0U, 7U, 0U, 7U, 4U,
    7U, 0U, 7U, 0U, 7U, 0U, 7U, 0U,
    7U, 0U, 7U, 0U, 7U, 0U, 7U, 0U,
    7U, 2U, 7U, 0U, 7U, 0U, 7U, 1U,
    7U, 0U, 7U, 0U, 7U, 0U, 7U, 4U
}};
