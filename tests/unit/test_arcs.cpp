#include <gtest/gtest.h>

#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "liberty/arcs.hpp"

using rovit::BoolFunction;
using rovit::deriveArcs;
using rovit::Sense;

// SINGLE INPUT
TEST(DeriveArcs, Inverter) {
  auto arcs = deriveArcs(BoolFunction::parse("!A"), {"A"});
  ASSERT_EQ(arcs.size(), 1U);
  EXPECT_EQ(arcs[0].pin, "A");
  ASSERT_EQ(arcs[0].states.size(), 1U);
  const auto& state = arcs[0].states[0];
  EXPECT_TRUE(state.values.empty());
  EXPECT_EQ(state.sense, Sense::Negative);
  EXPECT_EQ(state.when, "");
  EXPECT_EQ(state.sdfCond, "");
  EXPECT_EQ(state.label, "all");
  EXPECT_EQ(arcs[0].timingSense, "negative_unate");
}

TEST(DeriveArcs, Buffer) {
  auto arcs = deriveArcs(BoolFunction::parse("A"), {"A"});
  ASSERT_EQ(arcs.size(), 1U);
  ASSERT_EQ(arcs[0].states.size(), 1U);
  EXPECT_EQ(arcs[0].states[0].sense, Sense::Positive);
  EXPECT_EQ(arcs[0].timingSense, "positive_unate");
}

// MULTIPLE INPUTS
TEST(DeriveArcs, Nand3) {
  auto arcs = deriveArcs(BoolFunction::parse("!(A*B*C)"), {"A", "B", "C"});
  ASSERT_EQ(arcs.size(), 3U);
  ASSERT_EQ(arcs[0].states.size(), 1U);
  const auto& state = arcs[0].states[0];
  EXPECT_EQ(state.values, (std::map<std::string, bool>{{"B", true}, {"C", true}}));
  EXPECT_EQ(state.sense, Sense::Negative);
  EXPECT_EQ(state.when, "B&C");
  EXPECT_EQ(state.sdfCond, "B == 1'b1 && C == 1'b1");
  EXPECT_EQ(state.label, "B_1_C_1");
  EXPECT_EQ(arcs[0].timingSense, "negative_unate");

  EXPECT_EQ(arcs[1].pin, "B");
  ASSERT_EQ(arcs[1].states.size(), 1U);
  EXPECT_EQ(arcs[1].states[0].label, "A_1_C_1");
  EXPECT_EQ(arcs[2].pin, "C");
  ASSERT_EQ(arcs[2].states.size(), 1U);
  EXPECT_EQ(arcs[2].states[0].label, "A_1_B_1");
}

TEST(DeriveArcs, A21oi) {
  auto arcs = deriveArcs(BoolFunction::parse("!((A1*A2)+B1)"), {"A1", "A2", "B1"});
  ASSERT_EQ(arcs.size(), 3U);

  ASSERT_EQ(arcs[0].states.size(), 1U);
  EXPECT_EQ(arcs[0].states[0].when, "A2&!B1");
  EXPECT_EQ(arcs[0].states[0].sdfCond, "A2 == 1'b1 && B1 == 1'b0");
  EXPECT_EQ(arcs[0].states[0].label, "A2_1_B1_0");

  ASSERT_EQ(arcs[1].states.size(), 1U);
  EXPECT_EQ(arcs[1].states[0].when, "A1&!B1");
  EXPECT_EQ(arcs[1].states[0].label, "A1_1_B1_0");

  ASSERT_EQ(arcs[2].states.size(), 3U);
  EXPECT_EQ(arcs[2].states[0].when, "!A1&!A2");
  EXPECT_EQ(arcs[2].states[1].when, "!A1&A2");
  EXPECT_EQ(arcs[2].states[2].when, "A1&!A2");
  EXPECT_EQ(arcs[2].states[2].sdfCond, "A1 == 1'b1 && A2 == 1'b0");
  EXPECT_EQ(arcs[2].states[1].label, "A1_0_A2_1");
  EXPECT_EQ(arcs[2].states[2].values, (std::map<std::string, bool>{{"A1", true}, {"A2", false}}));

  for (const auto& pin : arcs) {
    EXPECT_EQ(pin.timingSense, "negative_unate") << pin.pin;
    for (const auto& state : pin.states) EXPECT_EQ(state.sense, Sense::Negative) << state.label;
  }
}

TEST(DeriveArcs, PinOrderSetsBitWeight) {
  auto arcs = deriveArcs(BoolFunction::parse("!((A1*A2)+B1)"), {"B1", "A2", "A1"});
  ASSERT_EQ(arcs.size(), 3U);
  EXPECT_EQ(arcs[0].pin, "B1");
  ASSERT_EQ(arcs[0].states.size(), 3U);
  EXPECT_EQ(arcs[0].states[0].when, "!A2&!A1");
  EXPECT_EQ(arcs[0].states[1].when, "!A2&A1");
  EXPECT_EQ(arcs[0].states[2].when, "A2&!A1");
  EXPECT_EQ(arcs[2].pin, "A1");
  ASSERT_EQ(arcs[2].states.size(), 1U);
  EXPECT_EQ(arcs[2].states[0].when, "!B1&A2");
  EXPECT_EQ(arcs[2].states[0].label, "B1_0_A2_1");
}

TEST(DeriveArcs, Xor2IsNonUnate) {
  auto arcs = deriveArcs(BoolFunction::parse("A^B"), {"A", "B"});
  ASSERT_EQ(arcs.size(), 2U);
  ASSERT_EQ(arcs[0].states.size(), 2U);
  EXPECT_EQ(arcs[0].states[0].when, "!B");
  EXPECT_EQ(arcs[0].states[0].sense, Sense::Positive);
  EXPECT_EQ(arcs[0].states[1].when, "B");
  EXPECT_EQ(arcs[0].states[1].sense, Sense::Negative);
  EXPECT_EQ(arcs[0].timingSense, "non_unate");
  EXPECT_EQ(arcs[1].timingSense, "non_unate");
}

TEST(DeriveArcs, Mux2Select) {
  auto arcs = deriveArcs(BoolFunction::parse("(!S*A0)+(S*A1)"), {"A0", "A1", "S"});
  ASSERT_EQ(arcs.size(), 3U);

  EXPECT_EQ(arcs[0].pin, "A0");
  ASSERT_EQ(arcs[0].states.size(), 2U);
  EXPECT_EQ(arcs[0].states[0].when, "!A1&!S");
  EXPECT_EQ(arcs[0].states[1].when, "A1&!S");
  EXPECT_EQ(arcs[0].timingSense, "positive_unate");

  const auto& select = arcs[2];
  EXPECT_EQ(select.pin, "S");
  ASSERT_EQ(select.states.size(), 2U);
  EXPECT_EQ(select.states[0].values, (std::map<std::string, bool>{{"A0", false}, {"A1", true}}));
  EXPECT_EQ(select.states[0].sense, Sense::Positive);
  EXPECT_EQ(select.states[0].label, "A0_0_A1_1");
  EXPECT_EQ(select.states[1].values, (std::map<std::string, bool>{{"A0", true}, {"A1", false}}));
  EXPECT_EQ(select.states[1].sense, Sense::Negative);
  EXPECT_EQ(select.states[1].sdfCond, "A0 == 1'b1 && A1 == 1'b0");
  EXPECT_EQ(select.timingSense, "non_unate");
}

// NON-UNATE PINS OF THE STUDY CELLS
TEST(DeriveArcs, Xor2EveryStateWithItsOwnSense) {
  auto arcs = deriveArcs(BoolFunction::parse("(A^B)"), {"A", "B"});
  ASSERT_EQ(arcs.size(), 2U);
  for (std::size_t p = 0; p < 2; ++p) {
    const auto& pin = arcs[p];
    std::string other = p == 0 ? "B" : "A";
    EXPECT_EQ(pin.pin, p == 0 ? "A" : "B");
    EXPECT_EQ(pin.timingSense, "non_unate");
    ASSERT_EQ(pin.states.size(), 2U);

    const auto& low = pin.states[0];
    EXPECT_EQ(low.values, (std::map<std::string, bool>{{other, false}}));
    EXPECT_EQ(low.sense, Sense::Positive);
    EXPECT_EQ(low.when, "!" + other);
    EXPECT_EQ(low.sdfCond, other + " == 1'b0");
    EXPECT_EQ(low.label, other + "_0");

    const auto& high = pin.states[1];
    EXPECT_EQ(high.values, (std::map<std::string, bool>{{other, true}}));
    EXPECT_EQ(high.sense, Sense::Negative);
    EXPECT_EQ(high.when, other);
    EXPECT_EQ(high.sdfCond, other + " == 1'b1");
    EXPECT_EQ(high.label, other + "_1");
  }
}

TEST(DeriveArcs, Mux2EveryPinWithItsStates) {
  auto arcs = deriveArcs(BoolFunction::parse("(!S*A0)+(S*A1)"), {"A0", "A1", "S"});
  ASSERT_EQ(arcs.size(), 3U);

  // each data input follows where S selects it, whatever the other data input holds
  const auto& a0 = arcs[0];
  EXPECT_EQ(a0.timingSense, "positive_unate");
  ASSERT_EQ(a0.states.size(), 2U);
  EXPECT_EQ(a0.states[0].label, "A1_0_S_0");
  EXPECT_EQ(a0.states[0].sdfCond, "A1 == 1'b0 && S == 1'b0");
  EXPECT_EQ(a0.states[1].label, "A1_1_S_0");
  EXPECT_EQ(a0.states[1].when, "A1&!S");
  EXPECT_EQ(a0.states[1].sdfCond, "A1 == 1'b1 && S == 1'b0");

  const auto& a1 = arcs[1];
  EXPECT_EQ(a1.pin, "A1");
  EXPECT_EQ(a1.timingSense, "positive_unate");
  ASSERT_EQ(a1.states.size(), 2U);
  EXPECT_EQ(a1.states[0].when, "!A0&S");
  EXPECT_EQ(a1.states[0].sdfCond, "A0 == 1'b0 && S == 1'b1");
  EXPECT_EQ(a1.states[0].label, "A0_0_S_1");
  EXPECT_EQ(a1.states[1].when, "A0&S");
  EXPECT_EQ(a1.states[1].label, "A0_1_S_1");
  for (const auto* pin : {&a0, &a1})
    for (const auto& state : pin->states) EXPECT_EQ(state.sense, Sense::Positive) << pin->pin << " " << state.label;

  // S moves the output only where A0 and A1 differ, positively where A1 is high
  const auto& select = arcs[2];
  ASSERT_EQ(select.states.size(), 2U);
  EXPECT_EQ(select.states[0].when, "!A0&A1");
  EXPECT_EQ(select.states[0].sdfCond, "A0 == 1'b0 && A1 == 1'b1");
  EXPECT_EQ(select.states[0].sense, Sense::Positive);
  EXPECT_EQ(select.states[1].when, "A0&!A1");
  EXPECT_EQ(select.states[1].label, "A0_1_A1_0");
  EXPECT_EQ(select.states[1].sense, Sense::Negative);
}

TEST(DeriveArcs, O21aiChainPinHasOneInvertingState) {
  auto arcs = deriveArcs(BoolFunction::parse("!((A1+A2)*B1)"), {"A1", "A2", "B1"});
  ASSERT_EQ(arcs.size(), 3U);
  ASSERT_EQ(arcs[0].states.size(), 1U);
  EXPECT_EQ(arcs[0].states[0].when, "!A2&B1");
  EXPECT_EQ(arcs[0].states[0].sdfCond, "A2 == 1'b0 && B1 == 1'b1");
  EXPECT_EQ(arcs[0].states[0].label, "A2_0_B1_1");
  ASSERT_EQ(arcs[2].states.size(), 3U);
  EXPECT_EQ(arcs[2].states[0].when, "!A1&A2");
  EXPECT_EQ(arcs[2].states[2].when, "A1&A2");
  for (const auto& pin : arcs) {
    EXPECT_EQ(pin.timingSense, "negative_unate") << pin.pin;
    for (const auto& state : pin.states) EXPECT_EQ(state.sense, Sense::Negative) << state.label;
  }
}

// EDGES OF A SIDE STATE
TEST(SideStateEdges, PositiveKeepsTheEdgeAndNegativeTurnsIt) {
  auto arcs = deriveArcs(BoolFunction::parse("(A^B)"), {"A", "B"});
  const auto& positive = arcs[0].states[0];
  const auto& negative = arcs[0].states[1];
  EXPECT_TRUE(rovit::pairedEdgeRises(positive, true));
  EXPECT_FALSE(rovit::pairedEdgeRises(positive, false));
  EXPECT_FALSE(rovit::pairedEdgeRises(negative, true));
  EXPECT_TRUE(rovit::pairedEdgeRises(negative, false));
  EXPECT_EQ(rovit::senseName(positive.sense), "positive_unate");
  EXPECT_EQ(rovit::senseName(negative.sense), "negative_unate");
}

// BAD PIN ORDERS AND DEAD INPUTS
TEST(DeriveArcs, PinOrderMustMatchInputs) {
  auto function = BoolFunction::parse("!(A*B)");
  EXPECT_NO_THROW(deriveArcs(function, {"B", "A"}));
  EXPECT_THROW(deriveArcs(function, {"A"}), rovit::Error);
  EXPECT_THROW(deriveArcs(function, {"A", "B", "C"}), rovit::Error);
  EXPECT_THROW(deriveArcs(function, {"A", "A"}), rovit::Error);
  EXPECT_THROW(deriveArcs(function, {"A", "B", "B"}), rovit::Error);
  EXPECT_THROW(deriveArcs(function, {"A", "b"}), rovit::Error);
  EXPECT_THROW(deriveArcs(function, {}), rovit::Error);
}

TEST(DeriveArcs, InputWithoutEffectThrows) {
  EXPECT_THROW(deriveArcs(BoolFunction::parse("(A*B)+(A*!B)"), {"A", "B"}), rovit::Error);
  EXPECT_THROW(deriveArcs(BoolFunction::parse("A+!A"), {"A"}), rovit::Error);
  EXPECT_THROW(deriveArcs(BoolFunction::parse("A*0"), {"A"}), rovit::Error);
}
