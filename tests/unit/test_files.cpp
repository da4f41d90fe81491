// File helper tests
#include <csignal>
#include <cstdio>
#include <filesystem>
#include <string>

#include <sys/resource.h>
#include <unistd.h>

#include <gtest/gtest.h>

#include "common/error.h"
#include "common/files.h"

namespace {

namespace fs = std::filesystem;

std::string fresh_folder(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("islet_files_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder.string();
}

TEST(Files, Sha256StandardVectors) {
  std::printf("[files] SHA-256 of the FIPS 180-4 examples\n");
  EXPECT_EQ(islet::sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  EXPECT_EQ(islet::sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  EXPECT_EQ(islet::sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
            "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");

  std::printf("[files] SHA-256 of one million 'a' and of block-edge lengths\n");
  EXPECT_EQ(islet::sha256_hex(std::string(1000000, 'a')),
            "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
  EXPECT_NE(islet::sha256_hex(std::string(55, 'x')), islet::sha256_hex(std::string(56, 'x')));
  EXPECT_NE(islet::sha256_hex(std::string(63, 'x')), islet::sha256_hex(std::string(64, 'x')));
}

TEST(Files, GzipRoundTrip) {
  std::printf("[files] gzip round trip of empty, text and binary data\n");
  std::string binary;
  for (int i = 0; i < 100000; ++i) binary += static_cast<char>((i * 7919) & 0xff);
  for (const std::string& data : {std::string(), std::string("v(y) 0.35\n"), binary}) {
    std::string packed = islet::gzip_compress(data);
    ASSERT_GE(packed.size(), 2u);
    EXPECT_EQ(static_cast<unsigned char>(packed[0]), 0x1f);
    EXPECT_EQ(static_cast<unsigned char>(packed[1]), 0x8b);
    EXPECT_EQ(islet::gzip_decompress(packed), data);
  }
}

TEST(Files, GzipGarbageThrows) {
  std::printf("[files] gzip_decompress rejects garbage, truncation and an empty input\n");
  EXPECT_THROW(islet::gzip_decompress("this is not a gzip stream at all, only text"), islet::Error);
  EXPECT_THROW(islet::gzip_decompress(""), islet::Error);

  std::string packed = islet::gzip_compress(std::string(5000, 'q'));
  EXPECT_THROW(islet::gzip_decompress(packed.substr(0, packed.size() / 2)), islet::Error);

  std::string flipped = packed;
  flipped[flipped.size() - 6] ^= 0x5a;  // inside the CRC32
  EXPECT_THROW(islet::gzip_decompress(flipped), islet::Error);
}

TEST(Files, ReadMissingFileNamesIt) {
  std::printf("[files] read_file of a missing file\n");
  std::string missing = fresh_folder("missing") + "/no_such_deck.sp";
  try {
    islet::read_file(missing);
    FAIL() << "read_file did not throw";
  } catch (const islet::Error& error) {
    EXPECT_NE(std::string(error.what()).find(missing), std::string::npos) << error.what();
  }
}

TEST(Files, WriteAtomicAndReadBack) {
  std::string folder = fresh_folder("atomic");

  std::printf("[files] write_file_atomic leaves only the target\n");
  std::string path = folder + "/entry.txt";
  islet::write_file_atomic(path, "first");
  islet::write_file_atomic(path, "second");
  EXPECT_EQ(islet::read_file(path), "second");
  int count = 0;
  for (const auto& entry : fs::directory_iterator(folder)) {
    ++count;
    EXPECT_EQ(entry.path().filename(), "entry.txt");
  }
  EXPECT_EQ(count, 1);

  std::printf("[files] read_file inflates a .gz name\n");
  islet::write_file_atomic(folder + "/table.csv.gz", islet::gzip_compress("a,b\n1,2\n"));
  EXPECT_EQ(islet::read_file(folder + "/table.csv.gz"), "a,b\n1,2\n");

  std::printf("[files] write into a missing folder throws\n");
  EXPECT_THROW(islet::write_file_atomic(folder + "/absent/entry.txt", "x"), islet::Error);

  std::printf("[files] make_dirs and file_exists\n");
  islet::make_dirs(folder + "/a/b/c");
  EXPECT_TRUE(islet::file_exists(folder + "/a/b/c"));
  EXPECT_FALSE(islet::file_exists(folder + "/a/b/d"));
  fs::remove_all(folder);
}

// Message of write_file_atomic, or "" when it wrote
std::string write_error(const std::string& path, const std::string& content) {
  try {
    islet::write_file_atomic(path, content);
  } catch (const islet::Error& error) {
    return error.what();
  }
  return "";
}

// Files in a folder other than the named one
int others_in(const std::string& folder, const std::string& name) {
  int count = 0;
  for (const auto& entry : fs::directory_iterator(folder)) count += entry.path().filename() != name;
  return count;
}

TEST(Files, WriteErrorsGiveTheSystemReason) {
  std::string folder = fresh_folder("reasons");

  std::printf("[files] open: a missing folder\n");
  std::string message = write_error(folder + "/absent/entry.txt", "x");
  EXPECT_EQ(message.rfind("cannot write " + folder + "/absent/entry.txt.tmp.", 0), 0u) << message;
  EXPECT_NE(message.find(": No such file or directory"), std::string::npos) << message;

  // A file size limit makes the writes fail as a full disk does; the
  // signal it raises is ignored, so that write returns the error.
  rlimit saved{};
  ASSERT_EQ(getrlimit(RLIMIT_FSIZE, &saved), 0);
  auto old_handler = std::signal(SIGXFSZ, SIG_IGN);
  rlimit small = saved;
  small.rlim_cur = 1000;
  ASSERT_EQ(setrlimit(RLIMIT_FSIZE, &small), 0);
  std::printf("[files] write: 1 MB past a 1000-byte limit\n");
  const std::string large = write_error(folder + "/large.txt", std::string(1 << 20, 'x'));
  std::printf("[files] close: 2000 bytes, flushed by fclose past the limit\n");
  const std::string flushed = write_error(folder + "/flushed.txt", std::string(2000, 'x'));
  setrlimit(RLIMIT_FSIZE, &saved);
  std::signal(SIGXFSZ, old_handler);
  for (const auto& [name, text] : {std::pair<std::string, std::string>{"large.txt", large}, {"flushed.txt", flushed}}) {
    std::printf("[files]   %s\n", text.c_str());
    EXPECT_EQ(text.rfind("cannot write " + folder + "/" + name + ".tmp.", 0), 0u) << text;
    EXPECT_NE(text.find(": File too large"), std::string::npos) << text;
  }
  EXPECT_EQ(others_in(folder, ""), 0);

  std::printf("[files] rename: the target is a folder that holds a file\n");
  fs::create_directories(folder + "/taken");
  islet::write_file_atomic(folder + "/taken/inside.txt", "x");
  message = write_error(folder + "/taken", "x");
  EXPECT_EQ(message.rfind("cannot rename " + folder + "/taken.tmp.", 0), 0u) << message;
  EXPECT_NE(message.find(" to " + folder + "/taken: Is a directory"), std::string::npos) << message;
  EXPECT_EQ(others_in(folder, "taken"), 0);
  fs::remove_all(folder);
}

}  // namespace
