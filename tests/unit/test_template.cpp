#include <gtest/gtest.h>

#include <map>
#include <string>

#include "common/error.hpp"
#include "deck/template.hpp"

using rovit::renderTemplate;

namespace {

std::string errorOf(const std::string& text, const std::map<std::string, std::string>& fields) {
  try {
    renderTemplate(text, fields, "decks/test.sp");
  } catch (const rovit::Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

// SUBSTITUTION
TEST(Template, ReplacesEveryField) {
  std::string text = "* {{cell}} arc\nvdd vdd 0 {{vdd}}\n.tran {{step}} {{stop}}\n";
  auto deck = renderTemplate(text, {{"cell", "sg13g2_inv_1"}, {"vdd", "1.2"}, {"step", "1p"}, {"stop", "5n"}},
                             "decks/test.sp");
  EXPECT_EQ(deck, "* sg13g2_inv_1 arc\nvdd vdd 0 1.2\n.tran 1p 5n\n");
}

TEST(Template, RepeatedFieldTakesTheSameValue) {
  auto deck = renderTemplate("v1 a 0 {{vdd}}\nv2 b 0 {{vdd}}\n.param half={{vdd}}/2", {{"vdd", "1.2"}}, "decks/test.sp");
  EXPECT_EQ(deck, "v1 a 0 1.2\nv2 b 0 1.2\n.param half=1.2/2");
}

TEST(Template, LeavesOtherBracesAndValuesAlone) {
  auto deck = renderTemplate("r1 a b {rval*2} {{load}}}", {{"load", "{{c}}"}}, "decks/test.sp");
  EXPECT_EQ(deck, "r1 a b {rval*2} {{c}}}");
}

TEST(Template, FieldNamesWithDigitsAndUnderscores) {
  auto deck = renderTemplate("{{slew_2}}{{C3}}", {{"slew_2", "a"}, {"C3", "b"}}, "decks/test.sp");
  EXPECT_EQ(deck, "ab");
}

TEST(Template, TextWithoutFields) {
  EXPECT_EQ(renderTemplate(".end\n", {}, "decks/test.sp"), ".end\n");
}

// ERRORS
TEST(Template, MissingValueNamesTheField) {
  auto message = errorOf("vdd vdd 0 {{vdd}}\ncl y 0 {{load}}\n", {{"vdd", "1.2"}});
  EXPECT_NE(message.find("load"), std::string::npos) << message;
  EXPECT_NE(message.find("decks/test.sp"), std::string::npos) << message;
  EXPECT_NE(message.find(":2"), std::string::npos) << message;
}

TEST(Template, UnusedValueNamesTheField) {
  auto message = errorOf("vdd vdd 0 {{vdd}}\n", {{"vdd", "1.2"}, {"temperature", "27"}});
  EXPECT_NE(message.find("temperature"), std::string::npos) << message;
  EXPECT_NE(message.find("decks/test.sp"), std::string::npos) << message;
}

TEST(Template, UnclosedBracesThrow) {
  auto atEnd = errorOf("vdd vdd 0 {{vdd", {{"vdd", "1.2"}});
  EXPECT_NE(atEnd.find("not closed"), std::string::npos) << atEnd;

  auto acrossLines = errorOf("vdd vdd 0 {{vdd\n}}\n", {{"vdd", "1.2"}});
  EXPECT_NE(acrossLines.find("not closed"), std::string::npos) << acrossLines;

  auto singleBrace = errorOf("vdd vdd 0 {{vdd}\n", {{"vdd", "1.2"}});
  EXPECT_NE(singleBrace.find("not closed"), std::string::npos) << singleBrace;
}

TEST(Template, BadNamesThrowAndAreQuoted) {
  auto spaced = errorOf("{{ vdd }}", {{"vdd", "1.2"}});
  EXPECT_NE(spaced.find("{{ vdd }}"), std::string::npos) << spaced;

  auto dashed = errorOf("{{v-dd}}", {{"v-dd", "1.2"}});
  EXPECT_NE(dashed.find("v-dd"), std::string::npos) << dashed;

  auto empty = errorOf("x {{}} y", {});
  EXPECT_NE(empty.find("invalid field name"), std::string::npos) << empty;
}
