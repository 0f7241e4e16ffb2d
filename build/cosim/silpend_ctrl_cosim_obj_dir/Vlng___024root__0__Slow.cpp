// Verilated -*- C++ -*-
// DESCRIPTION: Verilator output: Design implementation internals
// See Vlng.h for the primary calling header

#include "Vlng__pch.h"

VL_ATTR_COLD void Vlng___024root___eval_static(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_static\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__Vtrigprevexpr___TOP__silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk__0 
        = vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk;
    vlSelfRef.__Vtrigprevexpr___TOP__silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en__0 
        = vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en;
}

VL_ATTR_COLD void Vlng___024root___eval_initial(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_initial\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
}

VL_ATTR_COLD void Vlng___024root___eval_final(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_final\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
}

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__stl(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag);
#endif  // VL_DEBUG
VL_ATTR_COLD bool Vlng___024root___eval_phase__stl(Vlng___024root* vlSelf);

VL_ATTR_COLD void Vlng___024root___eval_settle(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_settle\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    IData/*31:0*/ __VstlIterCount;
    // Body
    __VstlIterCount = 0U;
    vlSelfRef.__VstlFirstIteration = 1U;
    do {
        if (VL_UNLIKELY(((0x00000064U < __VstlIterCount)))) {
#ifdef VL_DEBUG
            Vlng___024root___dump_triggers__stl(vlSelfRef.__VstlTriggered, "stl"s);
#endif
            VL_FATAL_MT("../../rtl/silpend_ctrl_cosim.v", 4, "", "DIDNOTCONVERGE: Settle region did not converge after '--converge-limit' of 100 tries");
        }
        __VstlIterCount = ((IData)(1U) + __VstlIterCount);
        vlSelfRef.__VstlPhaseResult = Vlng___024root___eval_phase__stl(vlSelf);
        vlSelfRef.__VstlFirstIteration = 0U;
    } while (vlSelfRef.__VstlPhaseResult);
}

VL_ATTR_COLD void Vlng___024root___eval_triggers_vec__stl(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_triggers_vec__stl\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__VstlTriggered[0U] = ((0xfffffffffffffffeULL 
                                      & vlSelfRef.__VstlTriggered[0U]) 
                                     | (IData)((IData)(vlSelfRef.__VstlFirstIteration)));
}

VL_ATTR_COLD bool Vlng___024root___trigger_anySet__stl(const VlUnpacked<QData/*63:0*/, 1> &in);

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__stl(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___dump_triggers__stl\n"); );
    // Body
    if ((1U & (~ (IData)(Vlng___024root___trigger_anySet__stl(triggers))))) {
        VL_DBG_MSGS("         No '" + tag + "' region triggers active\n");
    }
    if ((1U & (IData)(triggers[0U]))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 0 is active: Internal 'stl' trigger - first iteration\n");
    }
}
#endif  // VL_DEBUG

VL_ATTR_COLD bool Vlng___024root___trigger_anySet__stl(const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_anySet__stl\n"); );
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

VL_ATTR_COLD void Vlng___024root___stl_sequent__TOP__0(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___stl_sequent__TOP__0\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst;
    silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst = 0;
    // Body
    vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk 
        = (1U & ((IData)(vlSelfRef.din) >> 3U));
    vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en 
        = (1U & ((IData)(vlSelfRef.din) >> 2U));
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_tick 
        = (0x0000000fU & ((IData)(1U) + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)));
    vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__full_width 
        = ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_high_late) 
           | (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_low_early));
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

VL_ATTR_COLD void Vlng___024root___eval_stl(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_stl\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ __Vinline__stl_sequent__TOP__0_silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst;
    __Vinline__stl_sequent__TOP__0_silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst = 0;
    // Body
    if ((1ULL & vlSelfRef.__VstlTriggered[0U])) {
        vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk 
            = (1U & ((IData)(vlSelfRef.din) >> 3U));
        vlSelfRef.silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en 
            = (1U & ((IData)(vlSelfRef.din) >> 2U));
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__next_tick 
            = (0x0000000fU & ((IData)(1U) + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__tick)));
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__full_width 
            = ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_high_late) 
               | (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__req_low_early));
        __Vinline__stl_sequent__TOP__0_silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst 
            = (1U & (~ ((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_tick8)) 
                        & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick3to7))));
        vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overload 
            = ((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__full_width) 
               & ((3U <= (3U & ((IData)(1U) + (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__overloads)))) 
                  & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__armed)));
        vlSelfRef.dout = (((((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT____Vcellout__ctrl__bias_en) 
                               << 3U) | ((IData)(__Vinline__stl_sequent__TOP__0_silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst) 
                                         << 2U)) | 
                             ((((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick8)) 
                                & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_trim)) 
                               << 1U) | ((~ (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick7)) 
                                         & (IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_sense)))) 
                            << 0x0000000fU) | (((((IData)(vlSelfRef.silpend_ctrl_cosim__DOT__ctrl__DOT__p_force) 
                                                  << 3U) 
                                                 | ((IData)(__Vinline__stl_sequent__TOP__0_silpend_ctrl_cosim__DOT____Vcellout__ctrl__ca_rst) 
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

VL_ATTR_COLD bool Vlng___024root___eval_phase__stl(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__stl\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ __VstlExecute;
    // Body
    Vlng___024root___eval_triggers_vec__stl(vlSelf);
#ifdef VL_DEBUG
    if (VL_UNLIKELY(vlSymsp->_vm_contextp__->debug())) {
        Vlng___024root___dump_triggers__stl(vlSelfRef.__VstlTriggered, "stl"s);
    }
#endif
    __VstlExecute = Vlng___024root___trigger_anySet__stl(vlSelfRef.__VstlTriggered);
    if (__VstlExecute) {
        Vlng___024root___eval_stl(vlSelf);
    }
    return (__VstlExecute);
}

bool Vlng___024root___trigger_anySet__ico(const VlUnpacked<QData/*63:0*/, 1> &in);

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__ico(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___dump_triggers__ico\n"); );
    // Body
    if ((1U & (~ (IData)(Vlng___024root___trigger_anySet__ico(triggers))))) {
        VL_DBG_MSGS("         No '" + tag + "' region triggers active\n");
    }
    if ((1U & (IData)(triggers[0U]))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 0 is active: Internal 'ico' trigger - first iteration\n");
    }
}
#endif  // VL_DEBUG

bool Vlng___024root___trigger_anySet__act(const VlUnpacked<QData/*63:0*/, 1> &in);

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__act(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___dump_triggers__act\n"); );
    // Body
    if ((1U & (~ (IData)(Vlng___024root___trigger_anySet__act(triggers))))) {
        VL_DBG_MSGS("         No '" + tag + "' region triggers active\n");
    }
    if ((1U & (IData)(triggers[0U]))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 0 is active: @(posedge silpend_ctrl_cosim.__Vcellinp__ctrl__clk)\n");
    }
    if ((1U & (IData)((triggers[0U] >> 1U)))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 1 is active: @(negedge silpend_ctrl_cosim.__Vcellinp__ctrl__en)\n");
    }
    if ((1U & (IData)((triggers[0U] >> 2U)))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 2 is active: @(negedge silpend_ctrl_cosim.__Vcellinp__ctrl__clk)\n");
    }
}
#endif  // VL_DEBUG

VL_ATTR_COLD void Vlng___024root___ctor_var_reset(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___ctor_var_reset\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    const uint64_t __VscopeHash = VL_MURMUR64_HASH(vlSelf->vlNamep);
    vlSelf->din = VL_SCOPED_RAND_RESET_I(4, __VscopeHash, 15192908731043726583ull);
    vlSelf->dout = VL_SCOPED_RAND_RESET_I(19, __VscopeHash, 11474705599699299244ull);
    vlSelf->silpend_ctrl_cosim__DOT____Vcellout__ctrl__valid = 0;
    vlSelf->silpend_ctrl_cosim__DOT____Vcellout__ctrl__cal_done = 0;
    vlSelf->silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_ref = 0;
    vlSelf->silpend_ctrl_cosim__DOT____Vcellout__ctrl__en_sensor = 0;
    vlSelf->silpend_ctrl_cosim__DOT____Vcellout__ctrl__sel = 0;
    vlSelf->silpend_ctrl_cosim__DOT____Vcellout__ctrl__comp_par = 0;
    vlSelf->silpend_ctrl_cosim__DOT____Vcellout__ctrl__bias_en = 0;
    vlSelf->silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en = 0;
    vlSelf->silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk = 0;
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT____Vlvbound_h4404a05e__0 = 0;
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT____Vlvbound_h444c4ac8__0 = 0;
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__state = VL_SCOPED_RAND_RESET_I(3, __VscopeHash, 10213854961630306712ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync = VL_SCOPED_RAND_RESET_I(2, __VscopeHash, 17279212742899596528ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__tick = VL_SCOPED_RAND_RESET_I(4, __VscopeHash, 13470681947473607008ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__frames = VL_SCOPED_RAND_RESET_I(8, __VscopeHash, 1506481510217894872ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__bit_index = VL_SCOPED_RAND_RESET_I(3, __VscopeHash, 3048802649788145852ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__step_second = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 18063293917792954976ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__code = VL_SCOPED_RAND_RESET_I(6, __VscopeHash, 4893839643692325284ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__bypass = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 8024443046922308838ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__overloads = VL_SCOPED_RAND_RESET_I(2, __VscopeHash, 7405175325181914950ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__quiet = VL_SCOPED_RAND_RESET_I(4, __VscopeHash, 9845668288132587612ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__armed = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 2390136518847632933ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__bypass_sync = VL_SCOPED_RAND_RESET_I(2, __VscopeHash, 14564867881621467724ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__p_sense = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 4138368536999785377ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__p_force = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 7252183117083110816ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__p_trim = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 14324037172988125962ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__p_dj = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 4242631525126073948ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__p_tick8 = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 10805223637824904260ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick3to7 = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 7362334494451270078ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick7 = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 3979186784123526953ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__n_tick8 = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 15470664623887930687ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__req_at_12 = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 11820794721659225861ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__req_low_early = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 12176884069210869901ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__req_high_late = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 9007223183882234726ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__next_tick = VL_SCOPED_RAND_RESET_I(4, __VscopeHash, 6059628395939756687ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__full_width = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 945398574214346383ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__overload = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 3423610666180339741ull);
    vlSelf->silpend_ctrl_cosim__DOT__ctrl__DOT__next_state = VL_SCOPED_RAND_RESET_I(3, __VscopeHash, 13852568934305200378ull);
    vlSelf->__Vdly__silpend_ctrl_cosim__DOT__ctrl__DOT__en_sync = 0;
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VstlTriggered[__Vi0] = 0;
    }
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VicoTriggered[__Vi0] = 0;
    }
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VactTriggered[__Vi0] = 0;
    }
    vlSelf->__Vtrigprevexpr___TOP__silpend_ctrl_cosim__DOT____Vcellinp__ctrl__clk__0 = 0;
    vlSelf->__Vtrigprevexpr___TOP__silpend_ctrl_cosim__DOT____Vcellinp__ctrl__en__0 = 0;
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VnbaTriggered[__Vi0] = 0;
    }
}
