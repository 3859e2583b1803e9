#include "deck/template.hpp"

#include <cctype>
#include <set>

#include "common/error.hpp"

namespace rovit {

namespace {

bool validFieldName(const std::string& name) {
  if (name.empty()) return false;
  for (char c : name)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_') return false;
  return true;
}

int lineOf(const std::string& text, std::size_t position) {
  int line = 1;
  for (std::size_t i = 0; i < position && i < text.size(); ++i)
    if (text[i] == '\n') ++line;
  return line;
}

}  // namespace

std::string renderTemplate(const std::string& text, const std::map<std::string, std::string>& fields,
                           const std::string& source) {
  std::string out;
  out.reserve(text.size());
  std::set<std::string> used;
  std::size_t position = 0;

  // FIELD SUBSTITUTION
  while (true) {
    auto open = text.find("{{", position);
    if (open == std::string::npos) {
      out.append(text, position, std::string::npos);
      break;
    }
    out.append(text, position, open - position);

    auto close = text.find("}}", open + 2);
    auto lineBreak = text.find('\n', open + 2);
    if (close == std::string::npos || (lineBreak != std::string::npos && lineBreak < close))
      throw Error(source + ":" + std::to_string(lineOf(text, open)) + ": field opened with {{ is not closed");

    std::string name = text.substr(open + 2, close - open - 2);
    if (!validFieldName(name))
      throw Error(source + ":" + std::to_string(lineOf(text, open)) + ": invalid field name '{{" + name + "}}'");

    auto value = fields.find(name);
    if (value == fields.end())
      throw Error(source + ":" + std::to_string(lineOf(text, open)) + ": field {{" + name + "}} has no value");
    out += value->second;
    used.insert(name);
    position = close + 2;
  }

  // UNUSED VALUES
  for (const auto& [name, value] : fields)
    if (!used.count(name)) throw Error(source + ": value for '" + name + "' names no field of the template");

  return out;
}

}  // namespace rovit
