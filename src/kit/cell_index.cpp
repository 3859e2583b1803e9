#include "kit/cell_index.hpp"

#include <cctype>
#include <map>
#include <optional>
#include <string_view>

#include "common/error.hpp"
#include "common/text.hpp"

namespace rovit {

namespace {

// TOKENS
// Views into the Liberty text, which outlives them
enum class Kind { Word, Quoted, Symbol };

struct Token {
  Kind kind;
  std::string_view text;
};

bool isSymbol(char c) {
  return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

bool isSpace(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }

std::vector<Token> tokenize(const std::string& text) {
  std::vector<Token> tokens;
  std::string_view all(text);
  size_t i = 0;
  while (i < text.size()) {
    char c = text[i];
    if (isSpace(c) || c == '\\') {
      ++i;
    } else if (c == '/' && i + 1 < text.size() && text[i + 1] == '*') {
      auto end = text.find("*/", i + 2);
      if (end == std::string::npos) throw Error("unterminated comment in the Liberty text");
      i = end + 2;
    } else if (c == '"') {
      size_t end = i + 1;
      while (end < text.size() && text[end] != '"') end += text[end] == '\\' ? 2 : 1;
      if (end >= text.size()) throw Error("unterminated string in the Liberty text");
      tokens.push_back({Kind::Quoted, all.substr(i + 1, end - i - 1)});
      i = end + 1;
    } else if (isSymbol(c)) {
      tokens.push_back({Kind::Symbol, all.substr(i, 1)});
      ++i;
    } else {
      size_t end = i;
      while (end < text.size() && !isSpace(text[end]) && !isSymbol(text[end]) && text[end] != '"' &&
             text[end] != '\\')
        ++end;
      tokens.push_back({Kind::Word, all.substr(i, end - i)});
      i = end;
    }
  }
  return tokens;
}

bool isSymbol(const Token& token, char symbol) { return token.kind == Kind::Symbol && token.text[0] == symbol; }

// GROUP WALKING
struct GroupHead {
  std::string_view name;
  std::vector<std::string_view> arguments;
  size_t next = 0;          // token after the closing parenthesis
};

// NAME ( ARGUMENTS ) starting at token i, if that is what stands there
std::optional<GroupHead> headAt(const std::vector<Token>& tokens, size_t i) {
  if (i + 1 >= tokens.size() || tokens[i].kind != Kind::Word || !isSymbol(tokens[i + 1], '(')) return std::nullopt;

  GroupHead head;
  head.name = tokens[i].text;
  for (size_t j = i + 2; j < tokens.size(); ++j) {
    if (isSymbol(tokens[j], ')')) {
      head.next = j + 1;
      return head;
    }
    if (!isSymbol(tokens[j], ',')) head.arguments.push_back(tokens[j].text);
  }
  throw Error("unclosed '(' after " + std::string(head.name) + " in the Liberty text");
}

bool opensGroup(const std::vector<Token>& tokens, const GroupHead& head) {
  return head.next < tokens.size() && isSymbol(tokens[head.next], '{');
}

// Index of the brace that closes the group opened at token open
size_t closingBrace(const std::vector<Token>& tokens, size_t open) {
  int depth = 0;
  for (size_t i = open; i < tokens.size(); ++i) {
    if (isSymbol(tokens[i], '{')) ++depth;
    else if (isSymbol(tokens[i], '}') && --depth == 0) return i;
  }
  throw Error("unclosed group in the Liberty text");
}

// INDEXES
std::vector<double> parseIndex(const std::vector<std::string_view>& arguments, const std::string& what) {
  std::string joined;
  for (const auto& argument : arguments) joined += std::string(argument) + ",";

  std::vector<double> values;
  size_t start = 0;
  while (start < joined.size()) {
    auto comma = joined.find(',', start);
    auto item = trim(joined.substr(start, comma - start));
    start = comma + 1;
    if (item.empty()) throw Error(what + ": empty entry");
    values.push_back(parseNumber(item, what));
  }

  if (values.empty()) throw Error(what + ": no values");
  for (size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) throw Error(what + ": values do not increase");
  return values;
}

struct Indexes {
  std::optional<std::vector<double>> first;
  std::optional<std::vector<double>> second;
};

// index_1 and index_2 directly inside the group between open and close
Indexes readIndexes(const std::vector<Token>& tokens, size_t open, size_t close, const std::string& what) {
  Indexes indexes;
  int depth = 0;
  for (size_t i = open + 1; i < close; ++i) {
    if (isSymbol(tokens[i], '{')) ++depth;
    else if (isSymbol(tokens[i], '}')) --depth;
    if (depth != 0) continue;

    auto head = headAt(tokens, i);
    if (!head || (head->name != "index_1" && head->name != "index_2")) continue;
    auto& slot = head->name == "index_1" ? indexes.first : indexes.second;
    auto label = std::string(head->name) + " of " + what;
    if (slot) throw Error(label + ": given twice");
    slot = parseIndex(head->arguments, label);
    i = head->next - 1;
  }
  return indexes;
}

}  // namespace

// CELL INDEX
CellIndex parseCellIndex(const std::string& libertyText, const std::string& cell) {
  auto tokens = tokenize(libertyText);

  // Library group
  size_t libraryOpen = tokens.size();
  for (size_t i = 0; i < tokens.size(); ++i) {
    auto head = headAt(tokens, i);
    if (head && head->name == "library" && opensGroup(tokens, *head)) {
      libraryOpen = head->next;
      break;
    }
  }
  if (libraryOpen == tokens.size()) throw Error("no library group in the Liberty text");
  size_t libraryClose = closingBrace(tokens, libraryOpen);

  // Top-level cells and templates
  std::optional<size_t> cellOpen;
  std::map<std::string, size_t, std::less<>> templates;
  int depth = 0;
  for (size_t i = libraryOpen + 1; i < libraryClose; ++i) {
    if (isSymbol(tokens[i], '{')) ++depth;
    else if (isSymbol(tokens[i], '}')) --depth;
    if (depth != 0) continue;

    auto head = headAt(tokens, i);
    if (!head || !opensGroup(tokens, *head)) continue;
    if (head->name == "cell" && head->arguments.size() == 1 && head->arguments[0] == cell) {
      if (cellOpen) throw Error("cell " + cell + " is defined twice in the Liberty text");
      cellOpen = head->next;
    } else if (head->name == "lu_table_template" && head->arguments.size() == 1) {
      templates[std::string(head->arguments[0])] = head->next;
    }
    i = head->next - 1;
  }
  if (!cellOpen) throw Error("cell " + cell + " not found in the Liberty text");
  size_t cellClose = closingBrace(tokens, *cellOpen);

  // First delay table
  std::optional<GroupHead> table;
  for (size_t i = *cellOpen + 1; i < cellClose && !table; ++i) {
    auto head = headAt(tokens, i);
    if (head && (head->name == "cell_rise" || head->name == "cell_fall") && opensGroup(tokens, *head)) table = head;
  }
  if (!table) throw Error("cell " + cell + " has no cell_rise or cell_fall table");

  auto what = std::string(table->name) + " of cell " + cell;
  auto indexes = readIndexes(tokens, table->next, closingBrace(tokens, table->next), what);

  // Template fallback
  if (!indexes.first || !indexes.second) {
    if (table->arguments.size() != 1) throw Error(what + ": no index of its own and no template named");
    auto name = std::string(table->arguments[0]);
    auto found = templates.find(name);
    if (found == templates.end()) throw Error(what + ": template " + name + " not found in the library");

    auto fromTemplate = readIndexes(tokens, found->second, closingBrace(tokens, found->second),
                                    "lu_table_template " + name);
    if (!indexes.first) indexes.first = fromTemplate.first;
    if (!indexes.second) indexes.second = fromTemplate.second;
    if (!indexes.first) throw Error(what + ": no index_1 in the table or in template " + name);
    if (!indexes.second) throw Error(what + ": no index_2 in the table or in template " + name);
  }

  return CellIndex{*indexes.first, *indexes.second};
}

}  // namespace rovit
