#include <gtest/gtest.h>

#include <cmath>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <string>

#include "common/error.hpp"
#include "common/text.hpp"
#include "pool/cache.hpp"

using rovit::Cache;

namespace {

std::filesystem::path freshRoot(const std::string& name) {
  auto root = std::filesystem::path(testing::TempDir()) / ("rovit_cache_" + name);
  std::filesystem::remove_all(root);
  return root;
}

void overwrite(const std::filesystem::path& path, const std::string& text) {
  std::filesystem::create_directories(path.parent_path());
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
}

bool sameBits(double a, double b) { return std::memcmp(&a, &b, sizeof a) == 0; }

const std::string kKey = Cache::keyOf("* rc delay\n.end\n");
const std::string kTitle = "* rc delay";
const std::string kHead = "key " + kKey + "\ntitle " + kTitle + "\n";

}  // namespace

// KEYS
TEST(Cache, KeyIsStableAndFollowsEveryCharacter) {
  std::string deck = "* rc delay\nr1 a y 1k\nc1 y 0 1p\n.end\n";
  EXPECT_EQ(Cache::keyOf(deck), Cache::keyOf(deck));
  EXPECT_EQ(Cache::keyOf(deck).size(), 64u);
  EXPECT_EQ(Cache::keyOf(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");

  std::string changed = deck;
  changed[15] = '2';
  EXPECT_NE(Cache::keyOf(deck), Cache::keyOf(changed));
  EXPECT_NE(Cache::keyOf(deck), Cache::keyOf(deck + " "));
}

TEST(Cache, EntryPathUsesTwoDigitFolder) {
  Cache cache("cache");
  auto path = cache.entryPath(kKey);
  EXPECT_EQ(path, std::filesystem::path("cache") / kKey.substr(0, 2) / (kKey + ".meas"));
  EXPECT_THROW(cache.entryPath("ab"), rovit::Error);
  EXPECT_THROW(cache.entryPath("../x"), rovit::Error);
}

// ROUND TRIP
TEST(Cache, RoundTripKeepsEveryBit) {
  Cache cache(freshRoot("round_trip"));
  std::map<std::string, double> values = {{"delay_rise", 1.2345678901234567e-10},
                                          {"delay_fall", 0.1 + 0.2},
                                          {"slew_rise", -4.9406564584124654e-324},
                                          {"energy", -0.0},
                                          {"big", 1.7976931348623157e308}};
  cache.put(kKey, kTitle, values);

  auto read = cache.get(kKey, kTitle);
  ASSERT_TRUE(read.has_value());
  ASSERT_EQ(read->size(), values.size());
  for (const auto& [name, value] : values) {
    ASSERT_EQ(read->count(name), 1u) << name;
    EXPECT_TRUE(sameBits(read->at(name), value)) << name;
  }
}

TEST(Cache, EmptyEntryRoundTrips) {
  Cache cache(freshRoot("empty"));
  cache.put(kKey, kTitle, {});
  auto read = cache.get(kKey, kTitle);
  ASSERT_TRUE(read.has_value());
  EXPECT_TRUE(read->empty());
}

TEST(Cache, MissingKeyIsNullopt) {
  Cache cache(freshRoot("missing"));
  EXPECT_FALSE(cache.get(kKey, kTitle).has_value());
}

TEST(Cache, PutReplacesEntry) {
  Cache cache(freshRoot("replace"));
  cache.put(kKey, kTitle, {{"a_1", 1.0}, {"b_2", 2.0}});
  cache.put(kKey, kTitle, {{"a_1", 3.0}});
  auto read = cache.get(kKey, kTitle);
  ASSERT_TRUE(read.has_value());
  EXPECT_EQ(*read, (std::map<std::string, double>{{"a_1", 3.0}}));
}

TEST(Cache, PutRejectsUnstorableValues) {
  Cache cache(freshRoot("reject"));
  EXPECT_THROW(cache.put(kKey, kTitle, {{"t_out", std::nan("")}}), rovit::Error);
  EXPECT_THROW(cache.put(kKey, kTitle, {{"t_out", HUGE_VAL}}), rovit::Error);
  EXPECT_THROW(cache.put(kKey, kTitle, {{"t out", 1.0}}), rovit::Error);
  EXPECT_THROW(cache.put(kKey, kTitle, {{"end", 1.0}}), rovit::Error);
  EXPECT_FALSE(cache.get(kKey, kTitle).has_value());
}

// DAMAGED ENTRIES
TEST(Cache, EntryWithoutEndLineThrows) {
  Cache cache(freshRoot("no_end"));
  overwrite(cache.entryPath(kKey), kHead + "a_1 1\nb_2 2\n");
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);
}

TEST(Cache, TruncatedEndLineThrows) {
  Cache cache(freshRoot("truncated"));
  cache.put(kKey, kTitle, {{"a_1", 1.0}, {"b_2", 2.0}});
  auto text = rovit::readFile(cache.entryPath(kKey));
  ASSERT_EQ(text.substr(text.size() - 6), "end 2\n");

  overwrite(cache.entryPath(kKey), text.substr(0, text.size() - 1));
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);
  overwrite(cache.entryPath(kKey), text.substr(0, text.size() - 3));
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);
  overwrite(cache.entryPath(kKey), "");
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);
}

TEST(Cache, WrongCountThrows) {
  Cache cache(freshRoot("count"));
  overwrite(cache.entryPath(kKey), kHead + "a_1 1\nb_2 2\nend 3\n");
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);
  overwrite(cache.entryPath(kKey), kHead + "a_1 1\nb_2 2\nend 1\n");
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);
  overwrite(cache.entryPath(kKey), kHead + "a_1 1\nb_2 2\nend two\n");
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);

  overwrite(cache.entryPath(kKey), kHead + "a_1 1\nb_2 2\nend 2\n");
  EXPECT_NO_THROW(cache.get(kKey, kTitle));
}

TEST(Cache, GarbledLineThrows) {
  Cache cache(freshRoot("garbled"));
  for (std::string body : {"a_1 1.2.3\n", "a_1\n", "a_1 1 2\n", "a_1 nan\n", "a_1 1\na_1 2\n", "\n"}) {
    overwrite(cache.entryPath(kKey), kHead + body + "end 1\n");
    EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected) << body;
  }
}

TEST(Cache, TextAfterEndLineThrows) {
  Cache cache(freshRoot("after_end"));
  overwrite(cache.entryPath(kKey), kHead + "a_1 1\nend 1\nb_2 2\n");
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);
}

// RECORD OF KEY AND DECK
TEST(Cache, EntryRecordsItsKeyAndTitle) {
  Cache cache(freshRoot("record"));
  cache.put(kKey, kTitle, {{"a_1", 1.0}});
  auto text = rovit::readFile(cache.entryPath(kKey));
  EXPECT_EQ(text.rfind(kHead, 0), 0u) << text;
}

TEST(Cache, EntryOfAnotherDeckCopiedOverIsRejected) {
  Cache cache(freshRoot("swapped"));
  const std::string otherKey = Cache::keyOf("* rc delay 2k\n.end\n");
  cache.put(otherKey, "* rc delay 2k", {{"a_1", 2.0}});
  overwrite(cache.entryPath(kKey), rovit::readFile(cache.entryPath(otherKey)));
  try {
    cache.get(kKey, kTitle);
    FAIL() << "a copied entry was trusted";
  } catch (const rovit::CacheEntryRejected& error) {
    EXPECT_NE(std::string(error.what()).find("records key " + otherKey), std::string::npos) << error.what();
  }
}

TEST(Cache, EntryOfAnotherTitleIsRejected) {
  Cache cache(freshRoot("title"));
  cache.put(kKey, "* rc delay 2k", {{"a_1", 2.0}});
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);
  EXPECT_NO_THROW(cache.get(kKey, "* rc delay 2k"));
}

TEST(Cache, EntryWithoutKeyOrTitleLineIsRejected) {
  Cache cache(freshRoot("old_form"));
  overwrite(cache.entryPath(kKey), "a_1 1\nend 1\n");
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);
  overwrite(cache.entryPath(kKey), "key " + kKey + "\na_1 1\nend 1\n");
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);
  overwrite(cache.entryPath(kKey), "title " + kTitle + "\nkey " + kKey + "\na_1 1\nend 1\n");
  EXPECT_THROW(cache.get(kKey, kTitle), rovit::CacheEntryRejected);
}

TEST(Cache, TitleOfDeckIsItsFirstLine) {
  EXPECT_EQ(Cache::titleOf("* rc delay\nr1 a y 1k\n"), "* rc delay");
  EXPECT_EQ(Cache::titleOf("* rc delay\r\n.end\n"), "* rc delay");
  EXPECT_EQ(Cache::titleOf("* no newline"), "* no newline");
  EXPECT_EQ(Cache::titleOf(""), "");
  Cache cache(freshRoot("two_lines"));
  EXPECT_THROW(cache.put(kKey, "a\nb", {{"a_1", 1.0}}), rovit::Error);
}
