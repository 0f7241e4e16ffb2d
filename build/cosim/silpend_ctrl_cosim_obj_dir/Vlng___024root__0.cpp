// Verilated -*- C++ -*-
// DESCRIPTION: Verilator output: Design implementation internals
// See Vlng.h for the primary calling header

#include "Vlng__pch.h"

void Vlng___024root___eval_triggers_vec__ico(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_triggers_vec__ico\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__VicoTriggered[0U] = ((0xfffffffffffffffeULL 
                                      & vlSelfRef.__VicoTriggered[0U]) 
                                     | (IData)((IData)(vlSelfRef.__VicoFirstIteration)));
}

bool Vlng___024root___trigger_anySet__ico(const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_anySet__ico\n"); );
    // Locals
    IData/*31:0*/ n;
    // Body
    n = 0U;
    do {
        if (in[n]) {
            return (1U);
        }
        n = ((IData)(1U) + n);
    } while ((1U > n));
    return (0U);
}

void Vlng___024root___ico_sequent__TOP__0(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___ico_sequent__TOP__0\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk 
        = (1U & ((IData)(vlSelfRef.din) >> 3U));
    vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en 
        = (1U & ((IData)(vlSelfRef.din) >> 2U));
}

void Vlng___024root___eval_ico(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_ico\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    if ((1ULL & vlSelfRef.__VicoTriggered[0U])) {
        vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk 
            = (1U & ((IData)(vlSelfRef.din) >> 3U));
        vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en 
            = (1U & ((IData)(vlSelfRef.din) >> 2U));
    }
}

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__ico(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag);
#endif  // VL_DEBUG

bool Vlng___024root___eval_phase__ico(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__ico\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ __VicoExecute;
    // Body
    Vlng___024root___eval_triggers_vec__ico(vlSelf);
#ifdef VL_DEBUG
    if (VL_UNLIKELY(vlSymsp->_vm_contextp__->debug())) {
        Vlng___024root___dump_triggers__ico(vlSelfRef.__VicoTriggered, "ico"s);
    }
#endif
    __VicoExecute = Vlng___024root___trigger_anySet__ico(vlSelfRef.__VicoTriggered);
    if (__VicoExecute) {
        Vlng___024root___eval_ico(vlSelf);
    }
    return (__VicoExecute);
}

void Vlng___024root___eval_triggers_vec__act(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_triggers_vec__act\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__VactTriggered[0U] = (QData)((IData)(
                                                    ((((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk)) 
                                                       & (IData)(vlSelfRef.__Vtrigprevexpr___TOP__silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk__0)) 
                                                      << 2U) 
                                                     | ((((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en)) 
                                                          & (IData)(vlSelfRef.__Vtrigprevexpr___TOP__silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en__0)) 
                                                         << 1U) 
                                                        | ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk) 
                                                           & (~ (IData)(vlSelfRef.__Vtrigprevexpr___TOP__silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk__0)))))));
    vlSelfRef.__Vtrigprevexpr___TOP__silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk__0 
        = vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk;
    vlSelfRef.__Vtrigprevexpr___TOP__silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en__0 
        = vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en;
}

bool Vlng___024root___trigger_anySet__act(const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_anySet__act\n"); );
    // Locals
    IData/*31:0*/ n;
    // Body
    n = 0U;
    do {
        if (in[n]) {
            return (1U);
        }
        n = ((IData)(1U) + n);
    } while ((1U > n));
    return (0U);
}

void Vlng___024root___nba_sequent__TOP__0(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___nba_sequent__TOP__0\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*1:0*/ __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync;
    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync = 0;
    CData/*7:0*/ __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__frames;
    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__frames = 0;
    CData/*0:0*/ __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__step_second;
    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__step_second = 0;
    CData/*2:0*/ __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index;
    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index = 0;
    CData/*3:0*/ __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__quiet;
    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__quiet = 0;
    // Body
    vlSelfRef.__Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync 
        = vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync;
    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync 
        = vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync;
    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__quiet 
        = vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__quiet;
    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__frames 
        = vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__frames;
    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__step_second 
        = vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__step_second;
    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index 
        = vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index;
    if ((4U & (IData)(vlSelfRef.din))) {
        vlSelfRef.__Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync 
            = (1U | (2U & ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync) 
                           << 1U)));
        __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync 
            = ((2U & ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync) 
                      << 1U)) | (1U & ((IData)(vlSelfRef.din) 
                                       >> 1U)));
        if ((2U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync))) {
            if ((0x0fU == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick))) {
                vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__comp_par 
                    = (1U & (~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__comp_par)));
                vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_sensor 
                    = (4U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state));
                vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_ref 
                    = ((1U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state)) 
                       | (2U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state)));
                vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__cal_done 
                    = ((4U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state)) 
                       | (5U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state)));
            }
            vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__bias_en = 1U;
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_dj 
                = ((6U == (0x0000000fU & ((IData)(1U) 
                                          + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)))) 
                   | (7U == (0x0000000fU & ((IData)(1U) 
                                            + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)))));
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_sense 
                = ((4U <= (0x0000000fU & ((IData)(1U) 
                                          + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)))) 
                   & (7U >= (0x0000000fU & ((IData)(1U) 
                                            + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)))));
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_force 
                = (8U <= (0x0000000fU & ((IData)(1U) 
                                         + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick))));
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_trim 
                = ((4U <= (0x0000000fU & ((IData)(1U) 
                                          + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)))) 
                   & (8U >= (0x0000000fU & ((IData)(1U) 
                                            + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)))));
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_tick8 
                = (8U == (0x0000000fU & ((IData)(1U) 
                                         + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick))));
            if ((8U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick))) {
                vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__sel 
                    = (((3U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state)) 
                        | (4U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) 
                       | (5U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state)));
            }
        }
        if ((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync) 
              >> 1U) & (0x0fU == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)))) {
            __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__frames 
                = (((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state) 
                    != (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))
                    ? 0U : (0x000000ffU & ((0xffU == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__frames))
                                            ? (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__frames)
                                            : ((IData)(1U) 
                                               + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__frames)))));
            if ((0U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bypass 
                    = (1U & ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync) 
                             >> 1U));
            } else if ((2U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__step_second 
                    = (1U & (~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__step_second)));
                if (vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__step_second) {
                    if ((1U & (~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_at_12)))) {
                        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT____Vlvbound_h444c4ac8__0 = 0U;
                        if ((5U >= (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index))) {
                            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__code 
                                = (((~ ((IData)(1U) 
                                        << (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index))) 
                                    & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__code)) 
                                   | (0x3fU & ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT____Vlvbound_h444c4ac8__0) 
                                               << (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index))));
                        }
                    }
                    if ((0U != (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index))) {
                        __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index 
                            = (7U & ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index) 
                                     - (IData)(1U)));
                        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT____Vlvbound_h4404a05e__0 = 1U;
                        if ((5U >= (7U & ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index) 
                                          - (IData)(1U))))) {
                            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__code 
                                = (((~ ((IData)(1U) 
                                        << (7U & ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index) 
                                                  - (IData)(1U))))) 
                                    & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__code)) 
                                   | (0x3fU & ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT____Vlvbound_h4404a05e__0) 
                                               << (7U 
                                                   & ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index) 
                                                      - (IData)(1U))))));
                        }
                    }
                }
            } else if ((4U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                if (vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__full_width) {
                    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__quiet = 0U;
                    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overloads 
                        = ((3U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overloads))
                            ? 3U : (3U & ((IData)(1U) 
                                          + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overloads))));
                } else {
                    __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__quiet 
                        = ((0x0fU == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__quiet))
                            ? 0x0000000fU : (0x0000000fU 
                                             & ((IData)(1U) 
                                                + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__quiet))));
                    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overloads = 0U;
                }
                if (((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__full_width) 
                     | (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overload))) {
                    vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__valid = 0U;
                } else if ((8U <= (0x0000000fU & ((IData)(1U) 
                                                  + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__quiet))))) {
                    vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__valid = 1U;
                    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__armed = 1U;
                }
                if ((0xffU == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__frames))) {
                    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__armed = 1U;
                }
            } else {
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overloads = 0U;
                __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__quiet = 0U;
                vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__valid = 0U;
                if ((3U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__armed = 0U;
                }
            }
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state 
                = vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state;
        }
    } else {
        vlSelfRef.__Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync = 0U;
        __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__comp_par = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__bias_en = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_dj = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_sense = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_force = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_trim = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_tick8 = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_sensor = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_ref = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__cal_done = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__sel = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overloads = 0U;
        __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__frames = 0U;
        __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index = 5U;
        __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__step_second = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__code = 0x20U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bypass = 0U;
        __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__quiet = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__armed = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__valid = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state = 0U;
    }
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__quiet 
        = __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__quiet;
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__frames 
        = __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__frames;
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__step_second 
        = __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__step_second;
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index 
        = __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index;
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync 
        = __Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync;
}

extern const VlUnpacked<CData/*2:0*/, 64> Vlng__ConstPool__TABLE_hfec6d5fb_0;
extern const VlUnpacked<CData/*0:0*/, 64> Vlng__ConstPool__TABLE_h7f920947_0;
extern const VlUnpacked<CData/*0:0*/, 64> Vlng__ConstPool__TABLE_h59199669_0;
extern const VlUnpacked<CData/*0:0*/, 64> Vlng__ConstPool__TABLE_h690cc56b_0;

void Vlng___024root___nba_sequent__TOP__1(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___nba_sequent__TOP__1\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*5:0*/ __Vtableidx1;
    __Vtableidx1 = 0;
    // Body
    if ((4U & (IData)(vlSelfRef.din))) {
        if ((2U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync))) {
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick7 
                = (7U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick));
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick8 
                = (8U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick));
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick3to7 
                = ((3U <= (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)) 
                   & (7U >= (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)));
        }
    } else {
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick7 = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick8 = 0U;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick3to7 = 0U;
    }
    __Vtableidx1 = ((0x00000020U & ((IData)(vlSelfRef.din) 
                                    << 5U)) | (((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick) 
                                                << 1U) 
                                               | (1U 
                                                  & ((IData)(vlSelfRef.din) 
                                                     >> 2U))));
    if ((1U & Vlng__ConstPool__TABLE_hfec6d5fb_0[__Vtableidx1])) {
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_at_12 
            = Vlng__ConstPool__TABLE_h7f920947_0[__Vtableidx1];
    }
    if ((2U & Vlng__ConstPool__TABLE_hfec6d5fb_0[__Vtableidx1])) {
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_low_early 
            = Vlng__ConstPool__TABLE_h59199669_0[__Vtableidx1];
    }
    if ((4U & Vlng__ConstPool__TABLE_hfec6d5fb_0[__Vtableidx1])) {
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_high_late 
            = Vlng__ConstPool__TABLE_h690cc56b_0[__Vtableidx1];
    }
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__full_width 
        = ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_high_late) 
           | (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_low_early));
}

void Vlng___024root___nba_sequent__TOP__2(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___nba_sequent__TOP__2\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    if ((4U & (IData)(vlSelfRef.din))) {
        if ((2U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync))) {
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick 
                = vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_tick;
        }
    } else {
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick = 0x0fU;
    }
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync 
        = vlSelfRef.__Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync;
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_tick 
        = (0x0000000fU & ((IData)(1U) + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)));
}

void Vlng___024root___nba_comb__TOP__0(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___nba_comb__TOP__0\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst;
    silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst = 0;
    // Body
    silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst 
        = (1U & (~ ((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_tick8)) 
                    & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick3to7))));
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overload 
        = ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__full_width) 
           & ((3U <= (3U & ((IData)(1U) + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overloads)))) 
              & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__armed)));
    vlSelfRef.dout = (((((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__bias_en) 
                           << 3U) | ((IData)(silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst) 
                                     << 2U)) | ((((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick8)) 
                                                  & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_trim)) 
                                                 << 1U) 
                                                | ((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick7)) 
                                                   & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_sense)))) 
                        << 0x0000000fU) | (((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_force) 
                                              << 3U) 
                                             | ((IData)(silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst) 
                                                << 2U)) 
                                            | ((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_dj) 
                                                 & ((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick7)) 
                                                    & (2U 
                                                       != (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state)))) 
                                                << 1U) 
                                               | (IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__comp_par))) 
                                           << 0x0000000bU)) 
                      | ((((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync) 
                             >> 1U) & (2U != (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state)))
                            ? 0x20U : (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__code)) 
                          << 5U) | ((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__sel) 
                                      << 4U) | (((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_sensor) 
                                                 << 3U) 
                                                | ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_ref) 
                                                   << 2U))) 
                                    | (((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__cal_done) 
                                        << 1U) | (IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__valid)))));
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state 
        = vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state;
    if ((0x0fU == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick))) {
        if ((4U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
            if ((2U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 0U;
            } else if ((1U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                if ((0x1fU == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__frames))) {
                    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 4U;
                }
            } else if (vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overload) {
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 5U;
            }
        } else if ((2U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
            if ((1U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 4U;
            } else if (((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__step_second) 
                        & (0U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index)))) {
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 3U;
            }
        } else if ((1U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
            if ((0x0fU == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__frames))) {
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state 
                    = ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bypass)
                        ? 3U : 2U);
            }
        } else {
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 1U;
        }
    }
}

void Vlng___024root___eval_nba(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_nba\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*5:0*/ __Vinline__nba_sequent__TOP__1___Vtableidx1;
    __Vinline__nba_sequent__TOP__1___Vtableidx1 = 0;
    CData/*0:0*/ __Vinline__nba_comb__TOP__0_silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst;
    __Vinline__nba_comb__TOP__0_silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst = 0;
    // Body
    if ((3ULL & vlSelfRef.__VnbaTriggered[0U])) {
        Vlng___024root___nba_sequent__TOP__0(vlSelf);
    }
    if ((6ULL & vlSelfRef.__VnbaTriggered[0U])) {
        if ((4U & (IData)(vlSelfRef.din))) {
            if ((2U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync))) {
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick7 
                    = (7U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick));
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick8 
                    = (8U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick));
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick3to7 
                    = ((3U <= (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)) 
                       & (7U >= (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)));
            }
        } else {
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick7 = 0U;
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick8 = 0U;
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick3to7 = 0U;
        }
        __Vinline__nba_sequent__TOP__1___Vtableidx1 
            = ((0x00000020U & ((IData)(vlSelfRef.din) 
                               << 5U)) | (((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick) 
                                           << 1U) | 
                                          (1U & ((IData)(vlSelfRef.din) 
                                                 >> 2U))));
        if ((1U & Vlng__ConstPool__TABLE_hfec6d5fb_0
             [__Vinline__nba_sequent__TOP__1___Vtableidx1])) {
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_at_12 
                = Vlng__ConstPool__TABLE_h7f920947_0
                [__Vinline__nba_sequent__TOP__1___Vtableidx1];
        }
        if ((2U & Vlng__ConstPool__TABLE_hfec6d5fb_0
             [__Vinline__nba_sequent__TOP__1___Vtableidx1])) {
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_low_early 
                = Vlng__ConstPool__TABLE_h59199669_0
                [__Vinline__nba_sequent__TOP__1___Vtableidx1];
        }
        if ((4U & Vlng__ConstPool__TABLE_hfec6d5fb_0
             [__Vinline__nba_sequent__TOP__1___Vtableidx1])) {
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_high_late 
                = Vlng__ConstPool__TABLE_h690cc56b_0
                [__Vinline__nba_sequent__TOP__1___Vtableidx1];
        }
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__full_width 
            = ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_high_late) 
               | (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_low_early));
    }
    if ((3ULL & vlSelfRef.__VnbaTriggered[0U])) {
        if ((4U & (IData)(vlSelfRef.din))) {
            if ((2U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync))) {
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick 
                    = vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_tick;
            }
        } else {
            vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick = 0x0fU;
        }
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync 
            = vlSelfRef.__Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync;
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_tick 
            = (0x0000000fU & ((IData)(1U) + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)));
    }
    if ((7ULL & vlSelfRef.__VnbaTriggered[0U])) {
        __Vinline__nba_comb__TOP__0_silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst 
            = (1U & (~ ((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_tick8)) 
                        & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick3to7))));
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overload 
            = ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__full_width) 
               & ((3U <= (3U & ((IData)(1U) + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overloads)))) 
                  & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__armed)));
        vlSelfRef.dout = (((((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__bias_en) 
                               << 3U) | ((IData)(__Vinline__nba_comb__TOP__0_silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst) 
                                         << 2U)) | 
                             ((((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick8)) 
                                & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_trim)) 
                               << 1U) | ((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick7)) 
                                         & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_sense)))) 
                            << 0x0000000fU) | (((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_force) 
                                                  << 3U) 
                                                 | ((IData)(__Vinline__nba_comb__TOP__0_silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst) 
                                                    << 2U)) 
                                                | ((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_dj) 
                                                     & ((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick7)) 
                                                        & (2U 
                                                           != (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state)))) 
                                                    << 1U) 
                                                   | (IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__comp_par))) 
                                               << 0x0000000bU)) 
                          | ((((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync) 
                                 >> 1U) & (2U != (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state)))
                                ? 0x20U : (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__code)) 
                              << 5U) | ((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__sel) 
                                          << 4U) | 
                                         (((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_sensor) 
                                           << 3U) | 
                                          ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_ref) 
                                           << 2U))) 
                                        | (((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__cal_done) 
                                            << 1U) 
                                           | (IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__valid)))));
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state 
            = vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state;
        if ((0x0fU == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick))) {
            if ((4U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                if ((2U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 0U;
                } else if ((1U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                    if ((0x1fU == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__frames))) {
                        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 4U;
                    }
                } else if (vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overload) {
                    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 5U;
                }
            } else if ((2U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                if ((1U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 4U;
                } else if (((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__step_second) 
                            & (0U == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index)))) {
                    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 3U;
                }
            } else if ((1U & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__state))) {
                if ((0x0fU == (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__frames))) {
                    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state 
                        = ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__bypass)
                            ? 3U : 2U);
                }
            } else {
                vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = 1U;
            }
        }
    }
}

void Vlng___024root___trigger_orInto__act_vec_vec(VlUnpacked<QData/*63:0*/, 1> &out, const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_orInto__act_vec_vec\n"); );
    // Locals
    IData/*31:0*/ n;
    // Body
    n = 0U;
    do {
        out[n] = (out[n] | in[n]);
        n = ((IData)(1U) + n);
    } while ((0U >= n));
}

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__act(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag);
#endif  // VL_DEBUG

bool Vlng___024root___eval_phase__act(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__act\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    Vlng___024root___eval_triggers_vec__act(vlSelf);
#ifdef VL_DEBUG
    if (VL_UNLIKELY(vlSymsp->_vm_contextp__->debug())) {
        Vlng___024root___dump_triggers__act(vlSelfRef.__VactTriggered, "act"s);
    }
#endif
    Vlng___024root___trigger_orInto__act_vec_vec(vlSelfRef.__VnbaTriggered, vlSelfRef.__VactTriggered);
    return (0U);
}

void Vlng___024root___trigger_clear__act(VlUnpacked<QData/*63:0*/, 1> &out) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_clear__act\n"); );
    // Locals
    IData/*31:0*/ n;
    // Body
    n = 0U;
    do {
        out[n] = 0ULL;
        n = ((IData)(1U) + n);
    } while ((1U > n));
}

bool Vlng___024root___eval_phase__nba(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__nba\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ __VnbaExecute;
    // Body
    __VnbaExecute = Vlng___024root___trigger_anySet__act(vlSelfRef.__VnbaTriggered);
    if (__VnbaExecute) {
        Vlng___024root___eval_nba(vlSelf);
        Vlng___024root___trigger_clear__act(vlSelfRef.__VnbaTriggered);
    }
    return (__VnbaExecute);
}

void Vlng___024root___eval(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    IData/*31:0*/ __VicoIterCount;
    IData/*31:0*/ __VnbaIterCount;
    // Body
    __VicoIterCount = 0U;
    vlSelfRef.__VicoFirstIteration = 1U;
    do {
        if (VL_UNLIKELY(((0x00000064U < __VicoIterCount)))) {
#ifdef VL_DEBUG
            Vlng___024root___dump_triggers__ico(vlSelfRef.__VicoTriggered, "ico"s);
#endif
            VL_FATAL_MT("../../rtl/silpend_ctrl_cosim.v", 4, "", "DIDNOTCONVERGE: Input combinational region did not converge after '--converge-limit' of 100 tries");
        }
        __VicoIterCount = ((IData)(1U) + __VicoIterCount);
        vlSelfRef.__VicoPhaseResult = Vlng___024root___eval_phase__ico(vlSelf);
        vlSelfRef.__VicoFirstIteration = 0U;
    } while (vlSelfRef.__VicoPhaseResult);
    __VnbaIterCount = 0U;
    do {
        if (VL_UNLIKELY(((0x00000064U < __VnbaIterCount)))) {
#ifdef VL_DEBUG
            Vlng___024root___dump_triggers__act(vlSelfRef.__VnbaTriggered, "nba"s);
#endif
            VL_FATAL_MT("../../rtl/silpend_ctrl_cosim.v", 4, "", "DIDNOTCONVERGE: NBA region did not converge after '--converge-limit' of 100 tries");
        }
        __VnbaIterCount = ((IData)(1U) + __VnbaIterCount);
        vlSelfRef.__VactIterCount = 0U;
        do {
            if (VL_UNLIKELY(((0x00000064U < vlSelfRef.__VactIterCount)))) {
#ifdef VL_DEBUG
                Vlng___024root___dump_triggers__act(vlSelfRef.__VactTriggered, "act"s);
#endif
                VL_FATAL_MT("../../rtl/silpend_ctrl_cosim.v", 4, "", "DIDNOTCONVERGE: Active region did not converge after '--converge-limit' of 100 tries");
            }
            vlSelfRef.__VactIterCount = ((IData)(1U) 
                                         + vlSelfRef.__VactIterCount);
            vlSelfRef.__VactPhaseResult = Vlng___024root___eval_phase__act(vlSelf);
        } while (vlSelfRef.__VactPhaseResult);
        vlSelfRef.__VnbaPhaseResult = Vlng___024root___eval_phase__nba(vlSelf);
    } while (vlSelfRef.__VnbaPhaseResult);
}

#ifdef VL_DEBUG
void Vlng___024root___eval_debug_assertions(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_debug_assertions\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    if (VL_UNLIKELY(((vlSelfRef.din & 0xf0U)))) {
        Verilated::overWidthError("din");
    }
}
#endif  // VL_DEBUG
