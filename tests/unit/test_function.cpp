#include <gtest/gtest.h>

#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "liberty/function.hpp"

using rovit::BoolFunction;

namespace {

// Output for every assignment, first input most significant
std::vector<bool> truthTable(const BoolFunction& function) {
  const auto& names = function.inputs();
  std::vector<bool> outputs;
  for (unsigned code = 0; code < (1U << names.size()); ++code) {
    std::map<std::string, bool> values;
    for (std::size_t k = 0; k < names.size(); ++k) values[names[k]] = ((code >> (names.size() - 1 - k)) & 1U) != 0;
    outputs.push_back(function.eval(values));
  }
  return outputs;
}

}  // namespace

// CELL FUNCTIONS
TEST(BoolFunction, A21oi) {
  auto function = BoolFunction::parse("!((A1*A2)+B1)");
  EXPECT_EQ(function.inputs(), (std::vector<std::string>{"A1", "A2", "B1"}));
  EXPECT_EQ(function.text(), "!((A1*A2)+B1)");
  EXPECT_EQ(truthTable(function), (std::vector<bool>{1, 0, 1, 0, 1, 0, 0, 0}));
}

TEST(BoolFunction, Nand3) {
  auto function = BoolFunction::parse("!(A*B*C)");
  EXPECT_EQ(truthTable(function), (std::vector<bool>{1, 1, 1, 1, 1, 1, 1, 0}));
}

TEST(BoolFunction, Mux2) {
  auto function = BoolFunction::parse("(!S*A0)+(S*A1)");
  EXPECT_EQ(function.inputs(), (std::vector<std::string>{"S", "A0", "A1"}));
  EXPECT_EQ(truthTable(function), (std::vector<bool>{0, 0, 1, 1, 0, 1, 0, 1}));
}

TEST(BoolFunction, XorAndParenthesisedName) {
  EXPECT_EQ(truthTable(BoolFunction::parse("A^B")), (std::vector<bool>{0, 1, 1, 0}));
  EXPECT_EQ(truthTable(BoolFunction::parse("!(A)")), (std::vector<bool>{1, 0}));
}

// OPERATORS AND PRECEDENCE
TEST(BoolFunction, AlternativeOperatorsMatch) {
  EXPECT_EQ(truthTable(BoolFunction::parse("A&B|C")), truthTable(BoolFunction::parse("A*B+C")));
  EXPECT_EQ(truthTable(BoolFunction::parse("A'")), truthTable(BoolFunction::parse("!A")));
  EXPECT_EQ(truthTable(BoolFunction::parse("(A+B)'")), truthTable(BoolFunction::parse("!(A+B)")));
  EXPECT_EQ(truthTable(BoolFunction::parse("A''")), truthTable(BoolFunction::parse("A")));
  EXPECT_EQ(truthTable(BoolFunction::parse("!!A")), truthTable(BoolFunction::parse("A")));
}

TEST(BoolFunction, AndBindsTighterThanOr) {
  auto function = BoolFunction::parse("A+B*C");
  EXPECT_TRUE(function.eval({{"A", true}, {"B", false}, {"C", false}}));
  EXPECT_FALSE(function.eval({{"A", false}, {"B", true}, {"C", false}}));
}

TEST(BoolFunction, XorBindsTighterThanAnd) {
  auto function = BoolFunction::parse("A*B^C");
  EXPECT_FALSE(function.eval({{"A", false}, {"B", false}, {"C", true}}));
  EXPECT_TRUE(function.eval({{"A", true}, {"B", false}, {"C", true}}));
}

TEST(BoolFunction, NegationBindsTightest) {
  auto prefix = BoolFunction::parse("!A*B");
  EXPECT_FALSE(prefix.eval({{"A", false}, {"B", false}}));
  EXPECT_TRUE(prefix.eval({{"A", false}, {"B", true}}));

  auto postfix = BoolFunction::parse("A*B'");
  EXPECT_TRUE(postfix.eval({{"A", true}, {"B", false}}));
  EXPECT_FALSE(postfix.eval({{"A", false}, {"B", false}}));
}

TEST(BoolFunction, SpacesAnywhere) {
  auto function = BoolFunction::parse("  ! ( ( A1 * A2 ) + B1 ) ");
  EXPECT_EQ(truthTable(function), truthTable(BoolFunction::parse("!((A1*A2)+B1)")));
  EXPECT_EQ(truthTable(BoolFunction::parse("A ' ")), (std::vector<bool>{1, 0}));
}

TEST(BoolFunction, Constants) {
  EXPECT_TRUE(BoolFunction::parse("1").eval({}));
  EXPECT_FALSE(BoolFunction::parse("0").eval({}));
  EXPECT_TRUE(BoolFunction::parse("1").inputs().empty());
  EXPECT_EQ(truthTable(BoolFunction::parse("A*1")), (std::vector<bool>{0, 1}));
  EXPECT_EQ(truthTable(BoolFunction::parse("A+0")), (std::vector<bool>{0, 1}));
  EXPECT_EQ(truthTable(BoolFunction::parse("A*0")), (std::vector<bool>{0, 0}));
}

TEST(BoolFunction, InputsInFirstAppearanceOrder) {
  auto function = BoolFunction::parse("(B_2*A)+(A*clk_1)+B_2");
  EXPECT_EQ(function.inputs(), (std::vector<std::string>{"B_2", "A", "clk_1"}));
}

// GARBLED TEXT
TEST(BoolFunction, SyntaxErrorsThrow) {
  for (const char* text : {"", "   ", "(A*B", "A*B)", "((A)", "A*", "+A", "A+", "!", "A^", "()", "A B", "A(B)",
                           "(A)(B)", "A!B", "A'B", "A#B", "A**B", "A+*B", "2", "A*2", "1A", "A-B", "\"A\""}) {
    EXPECT_THROW(BoolFunction::parse(text), rovit::Error) << "text: '" << text << "'";
  }
}

TEST(BoolFunction, UnboundNameThrows) {
  auto function = BoolFunction::parse("A*B");
  EXPECT_THROW(function.eval({{"A", true}}), rovit::Error);
  EXPECT_THROW(function.eval({{"A", false}}), rovit::Error);
  EXPECT_THROW(function.eval({{"A", true}, {"b", true}}), rovit::Error);
  EXPECT_NO_THROW(function.eval({{"A", true}, {"B", true}, {"C", true}}));
}

TEST(BoolFunction, DefaultObjectThrowsOnEval) {
  BoolFunction function;
  EXPECT_THROW(function.eval({}), rovit::Error);
}
