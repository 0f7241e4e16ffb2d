// Verilated -*- C++ -*-
// DESCRIPTION: Verilator output: Design internal header
// See Vlng.h for the primary calling header

#ifndef VERILATED_VLNG___024ROOT_H_
#define VERILATED_VLNG___024ROOT_H_  // guard

#include "verilated.h"


class Vlng__Syms;

class alignas(VL_CACHE_LINE_BYTES) Vlng___024root final {
  public:

    // DESIGN SPECIFIC STATE
    VL_IN8(din,3,0);
    CData/*0:0*/ silpend_ctrl_cosim__DOT____Vcellout__ctrl__valid;
    CData/*0:0*/ silpend_ctrl_cosim__DOT____Vcellout__ctrl__cal_done;
    CData/*0:0*/ silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_ref;
    CData/*0:0*/ silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_sensor;
    CData/*0:0*/ silpend_ctrl_cosim__DOT____Vcellout__ctrl__sel;
    CData/*0:0*/ silpend_ctrl_cosim__DOT____Vcellout__ctrl__comp_par;
    CData/*0:0*/ silpend_ctrl_cosim__DOT____Vcellout__ctrl__bias_en;
    CData/*0:0*/ silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en;
    CData/*0:0*/ silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT____Vlvbound_h4404a05e__0;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT____Vlvbound_h444c4ac8__0;
    CData/*2:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__state;
    CData/*1:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync;
    CData/*3:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__tick;
    CData/*7:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__frames;
    CData/*2:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__step_second;
    CData/*5:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__code;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__bypass;
    CData/*1:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__overloads;
    CData/*3:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__quiet;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__armed;
    CData/*1:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__p_sense;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__p_force;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__p_trim;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__p_dj;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__p_tick8;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick3to7;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick7;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick8;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__req_at_12;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__req_low_early;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__req_high_late;
    CData/*3:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__next_tick;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__full_width;
    CData/*0:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__overload;
    CData/*2:0*/ silpend_ctrl_cosim__DOT__ctrl__DOT__next_state;
    CData/*1:0*/ __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync;
    CData/*0:0*/ __VstlFirstIteration;
    CData/*0:0*/ __VstlPhaseResult;
    CData/*0:0*/ __VicoFirstIteration;
    CData/*0:0*/ __VicoPhaseResult;
    CData/*0:0*/ __Vtrigprevexpr___TOP__silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk__0;
    CData/*0:0*/ __Vtrigprevexpr___TOP__silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en__0;
    CData/*0:0*/ __VactPhaseResult;
    CData/*0:0*/ __VnbaPhaseResult;
    VL_OUT(dout,18,0);
    IData/*31:0*/ __VactIterCount;
    VlUnpacked<QData/*63:0*/, 1> __VstlTriggered;
    VlUnpacked<QData/*63:0*/, 1> __VicoTriggered;
    VlUnpacked<QData/*63:0*/, 1> __VactTriggered;
    VlUnpacked<QData/*63:0*/, 1> __VnbaTriggered;

    // INTERNAL VARIABLES
    Vlng__Syms* vlSymsp;
    const char* vlNamep;

    // CONSTRUCTORS
    Vlng___024root(Vlng__Syms* symsp, const char* namep);
    ~Vlng___024root();
    VL_UNCOPYABLE(Vlng___024root);

    // INTERNAL METHODS
    void __Vconfigure(bool first);
};


#endif  // guard
