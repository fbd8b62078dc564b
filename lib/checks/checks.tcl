# forge::checks -- placeholder until its package lands.
namespace eval forge::checks {}
package provide forge::checks 0.1
