#include "kit/liberty_header.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"

namespace rovit {

namespace {

// TOKENS
enum class Kind { Word, Quoted, Symbol };

struct Token {
  Kind kind;
  std::string text;
  int line;
};

bool isSymbol(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

bool isSpace(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

bool isNameChar(char c) { return std::isalnum(static_cast<unsigned char>(c)) != 0 || c == '_'; }

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

size_t closingQuote(const std::string& text, size_t open, const std::string& source) {
  for (size_t i = open + 1; i < text.size(); ++i) {
    if (text[i] == '\\') ++i;
    else if (text[i] == '"') return i;
  }
  throw Error(source + ": unterminated string");
}

// Text of the library with comments blanked but line breaks kept, cut at its first cell
// group where cut is set
std::string blankComments(const std::string& text, const std::string& source, bool cut) {
  std::string out;
  int depth = 0;
  size_t i = 0;
  while (i < text.size()) {
    char c = text[i];

    if (c == '/' && i + 1 < text.size() && text[i + 1] == '*') {
      auto end = text.find("*/", i + 2);
      if (end == std::string::npos) throw Error(source + ": unterminated comment");
      out += ' ';
      out.append(std::count(text.begin() + i, text.begin() + end, '\n'), '\n');
      i = end + 2;
      continue;
    }

    if (c == '"') {
      auto end = closingQuote(text, i, source);
      out.append(text, i, end + 1 - i);
      i = end + 1;
      continue;
    }

    if (c == '{') {
      ++depth;
    } else if (c == '}') {
      --depth;
    } else if (cut && depth == 1 && text.compare(i, 4, "cell") == 0 && (i == 0 || !isNameChar(text[i - 1]))) {
      size_t next = i + 4;
      while (next < text.size() && isSpace(text[next])) ++next;
      if (next < text.size() && text[next] == '(') return out;
    }
    out += c;
    ++i;
  }
  return out;
}

std::vector<Token> tokenize(const std::string& text, const std::string& source) {
  std::vector<Token> tokens;
  int line = 1;
  size_t i = 0;
  while (i < text.size()) {
    char c = text[i];
    if (c == '\n') {
      ++line;
      ++i;
    } else if (isSpace(c) || c == '\\') {
      ++i;
    } else if (c == '"') {
      auto end = closingQuote(text, i, source);
      tokens.push_back({Kind::Quoted, text.substr(i + 1, end - i - 1), line});
      line += static_cast<int>(std::count(text.begin() + i, text.begin() + end, '\n'));
      i = end + 1;
    } else if (isSymbol(c)) {
      tokens.push_back({Kind::Symbol, std::string(1, c), line});
      ++i;
    } else {
      size_t end = i;
      while (end < text.size() && !isSpace(text[end]) && !isSymbol(text[end]) && text[end] != '"' &&
             text[end] != '\\')
        ++end;
      tokens.push_back({Kind::Word, text.substr(i, end - i), line});
      i = end;
    }
  }
  return tokens;
}

// STATEMENTS
using Statement = LibertyStatement;

class Parser {
 public:
  Parser(std::vector<Token> tokens, std::string source) : tokens_(std::move(tokens)), source_(std::move(source)) {}

  // The library group may end early where the text was cut at its first cell
  Statement library(bool cut) {
    if (tokens_.empty()) throw Error(source_ + ": no library group");
    auto top = statement(cut);
    if (!top.group || top.name != "library") throw Error(where(top.line) + "expected a library group");
    if (!cut && !atEnd()) throw Error(where(tokens_[next_].line) + "text after the library group");
    return top;
  }

 private:
  std::string where(int line) const { return source_ + ":" + std::to_string(line) + ": "; }

  bool atEnd() const { return next_ >= tokens_.size(); }

  bool isSymbolNext(char symbol) const {
    return !atEnd() && tokens_[next_].kind == Kind::Symbol && tokens_[next_].text[0] == symbol;
  }

  int lastLine() const { return tokens_.empty() ? 0 : tokens_.back().line; }

  Statement statement(bool openEnded) {
    const Token& head = tokens_[next_++];
    if (head.kind != Kind::Word) throw Error(where(head.line) + "unexpected '" + head.text + "'");

    Statement result;
    result.name = head.text;
    result.line = head.line;
    if (atEnd()) throw Error(where(head.line) + "'" + head.text + "' ends the text");

    // Simple attribute
    if (isSymbolNext(':')) {
      ++next_;
      result.simple = true;
      std::vector<std::string> words;
      while (!atEnd()) {
        const Token& token = tokens_[next_];
        if (token.kind == Kind::Symbol && token.text == ";") {
          ++next_;
          break;
        }
        if (token.kind == Kind::Symbol && token.text == "}") break;
        if (!words.empty() && token.line != head.line) break;  // semicolon left out
        if (token.kind == Kind::Symbol) throw Error(where(token.line) + "unexpected '" + token.text + "' in " + head.text);
        words.push_back(token.text);
        ++next_;
      }
      if (words.empty()) throw Error(where(head.line) + "attribute " + head.text + " has no value");
      for (const auto& word : words) result.value += (result.value.empty() ? "" : " ") + word;
      return result;
    }

    if (!isSymbolNext('(')) throw Error(where(head.line) + "expected ':' or '(' after " + head.text);
    ++next_;

    // Arguments
    bool expectArgument = true;
    while (true) {
      if (atEnd()) throw Error(where(head.line) + "unclosed '(' after " + head.text);
      const Token& token = tokens_[next_++];
      if (token.kind == Kind::Symbol && token.text == ")") break;
      if (token.kind == Kind::Symbol && token.text == ",") {
        expectArgument = true;
        continue;
      }
      if (token.kind == Kind::Symbol || !expectArgument)
        throw Error(where(token.line) + "garbled arguments of " + head.text);
      result.arguments.push_back(token.text);
      expectArgument = false;
    }

    // Complex attribute
    if (!isSymbolNext('{')) {
      if (isSymbolNext(';')) ++next_;
      return result;
    }

    // Group
    ++next_;
    result.group = true;
    while (true) {
      if (atEnd()) {
        if (openEnded) return result;
        throw Error(where(lastLine()) + "group " + head.text + " from line " + std::to_string(head.line) + " is not closed");
      }
      if (isSymbolNext('}')) {
        ++next_;
        return result;
      }
      if (isSymbolNext(';')) {
        ++next_;
        continue;
      }
      result.children.push_back(statement(false));
    }
  }

  std::vector<Token> tokens_;
  std::string source_;
  size_t next_ = 0;
};

// UNITS
double timeScale(const std::string& unit, const std::string& what) {
  auto text = lower(trim(unit));
  auto suffix = text.size() >= 2 ? text.substr(text.size() - 2) : "";
  double step = 0;
  if (suffix == "ps") step = 1e-12;
  else if (suffix == "ns") step = 1e-9;
  else if (suffix == "us") step = 1e-6;
  else throw Error(what + ": '" + unit + "' is not a time in ps, ns or us");

  double scale = parseNumber(text.substr(0, text.size() - 2), what);
  if (scale <= 0) throw Error(what + ": '" + unit + "' is not a positive time");
  return scale * step;
}

double capacitanceScale(double scale, const std::string& unit, const std::string& what) {
  auto text = lower(trim(unit));
  double step = 0;
  if (text == "pf") step = 1e-12;
  else if (text == "ff") step = 1e-15;
  else throw Error(what + ": '" + unit + "' is not ff or pf");
  if (!(scale > 0) || !std::isfinite(scale)) throw Error(what + ": scale " + formatNumber(scale) + " is not positive");
  return scale * step;
}

// The prefix is read as written, because a lowered "MW" would read as milliwatts.
double powerScale(const std::string& unit, const std::string& what) {
  static const std::map<char, double> prefixes{{'m', 1e-3}, {'u', 1e-6}, {'n', 1e-9}, {'p', 1e-12}, {'f', 1e-15}};
  auto text = trim(unit);
  if (text.size() < 2 || (text.back() != 'W' && text.back() != 'w'))
    throw Error(what + ": '" + unit + "' is not a power in W, mW, uW, nW, pW or fW");
  text.pop_back();
  double step = 1;
  auto prefix = prefixes.find(text.back());
  if (prefix != prefixes.end()) {
    step = prefix->second;
    text.pop_back();
  }
  if (text.empty() || !std::isdigit(static_cast<unsigned char>(text.front())))
    throw Error(what + ": '" + unit + "' is not a power in W, mW, uW, nW, pW or fW");
  double scale = parseNumber(text, what);
  if (!(scale > 0)) throw Error(what + ": '" + unit + "' is not a positive power");
  return scale * step;
}

// HEADER ATTRIBUTES
class Attributes {
 public:
  Attributes(const Statement& library, const std::string& source) : source_(source) {
    for (const auto& child : library.children)
      if (child.simple) simple_[child.name].push_back(&child);
      else if (!child.group) complex_[child.name].push_back(&child);
  }

  std::string text(const std::string& name) const {
    const auto& found = occurrences(name);
    for (const auto* other : found)
      if (other->value != found.front()->value) differing(name, found.front()->value, other->value);
    return found.front()->value;
  }

  double number(const std::string& name) const {
    const auto& found = occurrences(name);
    double value = parseNumber(found.front()->value, name + " in " + source_);
    for (const auto* other : found)
      if (parseNumber(other->value, name + " in " + source_) != value)
        differing(name, found.front()->value, other->value);
    return value;
  }

  double percent(const std::string& name) const {
    double value = number(name);
    if (value < 0 || value > 100)
      throw Error(name + " in " + source_ + ": " + formatNumber(value) + " lies outside 0 to 100 percent");
    return value;
  }

  std::pair<double, std::string> capacitiveLoadUnit() const {
    const std::string name = "capacitive_load_unit";
    auto found = complex_.find(name);
    if (found == complex_.end()) throw Error(source_ + ": library attribute " + name + " missing");

    std::pair<double, std::string> first;
    for (const auto* statement : found->second) {
      if (statement->arguments.size() != 2)
        throw Error(name + " in " + source_ + ": expected (scale, unit), found " +
                    std::to_string(statement->arguments.size()) + " arguments");
      std::pair<double, std::string> value{parseNumber(statement->arguments[0], name + " in " + source_),
                                           statement->arguments[1]};
      if (statement == found->second.front()) first = value;
      else if (value.first != first.first || lower(value.second) != lower(first.second))
        differing(name, formatNumber(first.first) + "," + first.second,
                  formatNumber(value.first) + "," + value.second);
    }
    capacitanceScale(first.first, first.second, name + " in " + source_);
    return first;
  }

 private:
  const std::vector<const Statement*>& occurrences(const std::string& name) const {
    auto found = simple_.find(name);
    if (found == simple_.end()) throw Error(source_ + ": library attribute " + name + " missing");
    return found->second;
  }

  [[noreturn]] void differing(const std::string& name, const std::string& first, const std::string& second) const {
    throw Error(source_ + ": library attribute " + name + " is given twice with different values ('" + first +
                "' and '" + second + "')");
  }

  std::string source_;
  std::map<std::string, std::vector<const Statement*>> simple_;
  std::map<std::string, std::vector<const Statement*>> complex_;
};

// WIRE LOAD GROUPS
WireLoad readWireLoad(const Statement& group, const std::string& source) {
  if (group.arguments.size() != 1) throw Error(source + ":" + std::to_string(group.line) + ": wire_load needs one name");

  WireLoad load;
  load.name = group.arguments[0];
  auto what = [&](const std::string& attribute) { return attribute + " of wire_load " + load.name + " in " + source; };

  bool haveCapacitance = false;
  bool haveSlope = false;
  for (const auto& child : group.children) {
    if (child.simple && child.name == "capacitance") {
      load.capacitance = parseNumber(child.value, what(child.name));
      haveCapacitance = true;
    } else if (child.simple && child.name == "slope") {
      load.slope = parseNumber(child.value, what(child.name));
      haveSlope = true;
    } else if (!child.simple && !child.group && child.name == "fanout_length") {
      if (child.arguments.size() != 2) throw Error(what(child.name) + ": expected (fanout, length)");
      double fanout = parseNumber(child.arguments[0], what(child.name));
      double length = parseNumber(child.arguments[1], what(child.name));
      if (fanout < 1 || fanout != std::floor(fanout) || fanout > 1e6)
        throw Error(what(child.name) + ": fanout '" + child.arguments[0] + "' is not a whole number from 1");
      if (length < 0) throw Error(what(child.name) + ": negative length " + child.arguments[1]);
      load.fanoutLength.emplace_back(static_cast<int>(fanout), length);
    }
  }

  if (!haveCapacitance) throw Error(what("capacitance") + ": missing");
  if (!haveSlope) throw Error(what("slope") + ": missing");
  if (load.fanoutLength.empty()) throw Error(what("fanout_length") + ": missing");

  std::sort(load.fanoutLength.begin(), load.fanoutLength.end());
  for (size_t i = 1; i < load.fanoutLength.size(); ++i)
    if (load.fanoutLength[i].first == load.fanoutLength[i - 1].first)
      throw Error(what("fanout_length") + ": fanout " + std::to_string(load.fanoutLength[i].first) + " listed twice");
  return load;
}

}  // namespace

// WIRE LOAD
double WireLoad::lengthAt(int fanout) const {
  if (fanoutLength.empty()) throw Error("wire load " + name + " has no fanout_length table");
  auto table = fanoutLength;
  std::sort(table.begin(), table.end());

  if (fanout < table.front().first)
    throw Error("fanout " + std::to_string(fanout) + " lies below the first fanout_length entry (" +
                std::to_string(table.front().first) + ") of wire load " + name);

  // Liberty extends the last entry with the slope
  if (fanout >= table.back().first) return table.back().second + slope * (fanout - table.back().first);

  size_t upper = 1;
  while (table[upper].first < fanout) ++upper;
  const auto& [fanout0, length0] = table[upper - 1];
  const auto& [fanout1, length1] = table[upper];
  if (fanout == fanout1) return length1;
  return length0 + (length1 - length0) * (fanout - fanout0) / static_cast<double>(fanout1 - fanout0);
}

// HEADER
const WireLoad& LibertyHeader::wireLoad(const std::string& name) const {
  for (const auto& load : wireLoads)
    if (load.name == name) return load;
  throw Error("wire load " + name + " not found in the Liberty header");
}

double LibertyHeader::timeScaleSeconds() const { return timeScale(timeUnit, "time_unit"); }

double LibertyHeader::picoseconds(double value) const { return value * 1e-12 / timeScaleSeconds(); }

double LibertyHeader::leakagePowerScaleWatts() const {
  return powerScale(leakagePowerUnit, "leakage_power_unit");
}

double LibertyHeader::capacitanceScaleFarads() const {
  return capacitanceScale(capacitiveLoadScale, capacitiveLoadUnit, "capacitive_load_unit");
}

bool LibertyHeader::sameThresholdsAndUnits(const LibertyHeader& other, std::string* difference) const {
  auto differ = [&](const std::string& attribute, const std::string& mine, const std::string& theirs) {
    if (difference) *difference = attribute + " is " + mine + " against " + theirs;
    return false;
  };

  // Units
  const std::pair<const char*, std::string LibertyHeader::*> units[] = {
      {"time_unit", &LibertyHeader::timeUnit},
      {"voltage_unit", &LibertyHeader::voltageUnit},
      {"current_unit", &LibertyHeader::currentUnit},
      {"leakage_power_unit", &LibertyHeader::leakagePowerUnit},
      {"pulling_resistance_unit", &LibertyHeader::pullingResistanceUnit},
  };
  for (const auto& [attribute, member] : units)
    if (this->*member != other.*member) return differ(attribute, this->*member, other.*member);

  if (capacitiveLoadScale != other.capacitiveLoadScale || lower(capacitiveLoadUnit) != lower(other.capacitiveLoadUnit))
    return differ("capacitive_load_unit", formatNumber(capacitiveLoadScale) + "," + capacitiveLoadUnit,
                  formatNumber(other.capacitiveLoadScale) + "," + other.capacitiveLoadUnit);

  // Thresholds and derate
  const std::pair<const char*, double LibertyHeader::*> numbers[] = {
      {"input_threshold_pct_rise", &LibertyHeader::inputThresholdRise},
      {"input_threshold_pct_fall", &LibertyHeader::inputThresholdFall},
      {"output_threshold_pct_rise", &LibertyHeader::outputThresholdRise},
      {"output_threshold_pct_fall", &LibertyHeader::outputThresholdFall},
      {"slew_lower_threshold_pct_rise", &LibertyHeader::slewLowerRise},
      {"slew_lower_threshold_pct_fall", &LibertyHeader::slewLowerFall},
      {"slew_upper_threshold_pct_rise", &LibertyHeader::slewUpperRise},
      {"slew_upper_threshold_pct_fall", &LibertyHeader::slewUpperFall},
      {"slew_derate_from_library", &LibertyHeader::slewDerate},
  };
  for (const auto& [attribute, member] : numbers)
    if (this->*member != other.*member)
      return differ(attribute, formatNumber(this->*member), formatNumber(other.*member));

  if (difference) difference->clear();
  return true;
}

// PARSING
LibertyHeader parseLibertyHeader(const std::string& text, const std::string& source) {
  auto library = Parser(tokenize(blankComments(text, source, true), source), source).library(true);
  Attributes attributes(library, source);

  LibertyHeader header;
  header.timeUnit = attributes.text("time_unit");
  header.voltageUnit = attributes.text("voltage_unit");
  header.currentUnit = attributes.text("current_unit");
  header.leakagePowerUnit = attributes.text("leakage_power_unit");
  header.pullingResistanceUnit = attributes.text("pulling_resistance_unit");
  std::tie(header.capacitiveLoadScale, header.capacitiveLoadUnit) = attributes.capacitiveLoadUnit();
  timeScale(header.timeUnit, "time_unit in " + source);

  header.inputThresholdRise = attributes.percent("input_threshold_pct_rise");
  header.inputThresholdFall = attributes.percent("input_threshold_pct_fall");
  header.outputThresholdRise = attributes.percent("output_threshold_pct_rise");
  header.outputThresholdFall = attributes.percent("output_threshold_pct_fall");
  header.slewLowerRise = attributes.percent("slew_lower_threshold_pct_rise");
  header.slewLowerFall = attributes.percent("slew_lower_threshold_pct_fall");
  header.slewUpperRise = attributes.percent("slew_upper_threshold_pct_rise");
  header.slewUpperFall = attributes.percent("slew_upper_threshold_pct_fall");

  header.slewDerate = attributes.number("slew_derate_from_library");
  if (header.slewDerate <= 0)
    throw Error("slew_derate_from_library in " + source + ": " + formatNumber(header.slewDerate) + " is not positive");

  // Wire loads
  std::set<std::string> names;
  for (const auto& child : library.children) {
    if (!child.group || child.name != "wire_load") continue;
    auto load = readWireLoad(child, source);
    if (!names.insert(load.name).second) throw Error(source + ": wire_load " + load.name + " defined twice");
    header.wireLoads.push_back(std::move(load));
  }
  return header;
}

LibertyStatement parseLibertyText(const std::string& text, const std::string& source) {
  return Parser(tokenize(blankComments(text, source, false), source), source).library(false);
}

LibertyHeader readAgreedHeader(const std::vector<std::filesystem::path>& files) {
  if (files.empty()) throw Error("no Liberty files given to read a header from");

  auto first = parseLibertyHeader(readFile(files.front()), files.front().string());
  for (size_t i = 1; i < files.size(); ++i) {
    auto next = parseLibertyHeader(readFile(files[i]), files[i].string());
    std::string difference;
    if (!first.sameThresholdsAndUnits(next, &difference))
      throw Error("Liberty headers of " + files.front().string() + " and " + files[i].string() +
                  " disagree: " + difference);
  }
  return first;
}

}  // namespace rovit
